// ============================================================================
// comtap_tmdec_tb.sv    self-checking bench of the test-mode decoder
// ============================================================================

module comtap_tmdec_tb;

  import comtap_switches_pkg::*;

  // ==========================================================================
  // Modes
  // ==========================================================================

  localparam int RESTORE   = 0;
  localparam int NORMAL    = 1;
  localparam int OFFSET    = 2;
  localparam int REFERENCE = 3;
  localparam int GAIN      = 4;

  typedef struct packed {
    logic [8:0] enables;
    source_t    ptp;
    source_t    ptn;
    source_t    bus;
    logic       amp_restore;
    logic       filter_bypass;
  } row_t;

  // Enables in the order s1 s2 s3 s4 s56 s7 s8 s9 busen, then what they connect
  function automatic row_t row(int mode);
    case (mode)
      RESTORE:   return {9'b1_0_0_0_1_0_0_1_0, ELECTRODE, ELECTRODE, FLOATING, 1'b1, 1'b1};
      NORMAL:    return {9'b1_0_0_0_0_0_0_0_0, ELECTRODE, ELECTRODE, FLOATING, 1'b0, 1'b0};
      OFFSET:    return {9'b0_1_0_1_1_1_0_0_1, VMID,      VMID,      OUT,      1'b1, 1'b0};
      REFERENCE: return {9'b0_1_0_1_1_0_1_0_1, VMID,      VMID,      VMID,     1'b1, 1'b0};
      default:   return {9'b0_0_1_1_0_1_0_0_1, TSTIM,     VMID,      OUT,      1'b0, 1'b0};
    endcase
  endfunction

  function automatic string mode_name(int mode);
    case (mode)
      RESTORE:   return "restore";
      NORMAL:    return "normal";
      OFFSET:    return "offset, output";
      REFERENCE: return "offset, reference";
      default:   return "gain";
    endcase
  endfunction

  function automatic string output_name(int index);
    case (index)
      0:       return "s1";
      1:       return "s2";
      2:       return "s3";
      3:       return "s4";
      4:       return "s56";
      5:       return "s7";
      6:       return "s8";
      7:       return "s9";
      default: return "busen";
    endcase
  endfunction

  // Code is {rst_n, tm1, tm0}
  function automatic int mode_of(logic [2:0] code);
    return code[2] ? NORMAL + code[1:0] : RESTORE;
  endfunction

  // ==========================================================================
  // Decoder and switch network
  // ==========================================================================

  logic rst_n;
  logic tm1;
  logic tm0;
  logic s1, s2, s3, s4, s56, s7, s8, s9, busen;

  source_t               ptp;
  source_t               ptn;
  source_t               bus;
  logic                  amp_restore;
  logic                  filter_bypass;
  logic [VIOLATIONS-1:0] violations;

  comtap_tmdec dut (
    .rst_n (rst_n), .tm1 (tm1), .tm0 (tm0),
    .s1 (s1), .s2 (s2), .s3 (s3), .s4 (s4), .s56 (s56),
    .s7 (s7), .s8 (s8), .s9 (s9), .busen (busen)
  );

  comtap_switches network (
    .s1 (s1), .s2 (s2), .s3 (s3), .s4 (s4), .s56 (s56),
    .s7 (s7), .s8 (s8), .s9 (s9), .busen (busen),
    .ptp (ptp), .ptn (ptn), .bus (bus),
    .amp_restore (amp_restore), .filter_bypass (filter_bypass),
    .violations (violations)
  );

  wire [8:0] enables = {s1, s2, s3, s4, s56, s7, s8, s9, busen};

  // ==========================================================================
  // Checks
  // ==========================================================================

  int failures       = 0;
  int reset_failures = 0;

  function automatic void fail(string context_text, string what);
    failures++;
    $display("FAIL %0s: %0s", context_text, what);
  endfunction

  task automatic check(logic [2:0] code, string context_text);
    row_t       want         = row(mode_of(code));
    logic [8:0] want_enables = want.enables;
    for (int index = 0; index < 9; index++)
      if (enables[8 - index] !== want_enables[8 - index])
        fail(context_text, $sformatf("%0s is %b, %0s wants %b", output_name(index),
             enables[8 - index], mode_name(mode_of(code)), want_enables[8 - index]));
    if (ptp !== want.ptp)
      fail(context_text, $sformatf("ptp on %0s, wants %0s", source_name(ptp),
                                   source_name(want.ptp)));
    if (ptn !== want.ptn)
      fail(context_text, $sformatf("ptn on %0s, wants %0s", source_name(ptn),
                                   source_name(want.ptn)));
    if (bus !== want.bus)
      fail(context_text, $sformatf("bus on %0s, wants %0s", source_name(bus),
                                   source_name(want.bus)));
    if (amp_restore !== want.amp_restore)
      fail(context_text, $sformatf("restore switches %b, wants %b", amp_restore,
                                   want.amp_restore));
    if (filter_bypass !== want.filter_bypass)
      fail(context_text, $sformatf("filter bypass %b, wants %b", filter_bypass,
                                   want.filter_bypass));
    for (int index = 0; index < VIOLATIONS; index++)
      if (violations[index])
        fail(context_text, violation_name(index));
  endtask

  task automatic apply(logic [2:0] code);
    {rst_n, tm1, tm0} = code;
    #10;
  endtask

  // ==========================================================================
  // Codes and changes between them
  // ==========================================================================

  logic [3:0] level = 4'bzx10;
  row_t       restore_row;
  logic [8:0] restore;

  initial begin
    restore_row = row(RESTORE);
    restore     = restore_row.enables;

    for (int from = 0; from < 8; from++)
      for (int to = 0; to < 8; to++) begin
        if (from == to)
          continue;
        apply(3'(from));
        check(3'(from), $sformatf("code %b", 3'(from)));
        apply(3'(to));
        check(3'(to), $sformatf("code %b after %b", 3'(to), 3'(from)));
      end

    // Reset from every code, mode pins at 0, 1, x and z
    for (int from = 0; from < 8; from++)
      for (int pin1 = 0; pin1 < 4; pin1++)
        for (int pin0 = 0; pin0 < 4; pin0++) begin
          apply(3'(from));
          rst_n = 1'b0;
          tm1   = level[pin1];
          tm0   = level[pin0];
          #10;
          for (int index = 0; index < 9; index++)
            if (enables[8 - index] !== restore[8 - index]) begin
              reset_failures++;
              $display("FAIL reset after %b, tm1 tm0 at %b%b: %0s is %b", 3'(from), tm1, tm0,
                       output_name(index), enables[8 - index]);
            end
        end

    $display("failures = %0d", failures);
    $display("reset_failures = %0d", reset_failures);
    $finish;
  end

endmodule
