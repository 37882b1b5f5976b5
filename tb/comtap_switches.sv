// ============================================================================
// comtap_switches.sv    behavioural model of the comtap switch network
// ============================================================================

module comtap_switches
  import comtap_switches_pkg::*;
(
  input  logic                  s1,
  input  logic                  s2,
  input  logic                  s3,
  input  logic                  s4,
  input  logic                  s56,
  input  logic                  s7,
  input  logic                  s8,
  input  logic                  s9,
  input  logic                  busen,
  output source_t               ptp,
  output source_t               ptn,
  output source_t               bus,
  output logic                  amp_restore,
  output logic                  filter_bypass,
  output logic [VIOLATIONS-1:0] violations
);

  logic [1:0] ptp_closed;
  logic [1:0] ptn_closed;
  logic [1:0] input_closed;

  always_comb begin
    violations = '0;
    violations[UNKNOWN_ENABLE] = ^{s1, s2, s3, s4, s56, s7, s8, s9, busen} === 1'bx;

    // Outer plates
    ptp_closed = 2'(s1 === 1'b1) + 2'(s2 === 1'b1) + 2'(s3 === 1'b1);
    ptn_closed = 2'(s1 === 1'b1) + 2'(s4 === 1'b1);
    if (ptp_closed > 1)   ptp = CONFLICT;
    else if (s1 === 1'b1) ptp = ELECTRODE;
    else if (s2 === 1'b1) ptp = VMID;
    else if (s3 === 1'b1) ptp = TSTIM;
    else                  ptp = FLOATING;
    if (ptn_closed > 1)   ptn = CONFLICT;
    else if (s1 === 1'b1) ptn = ELECTRODE;
    else if (s4 === 1'b1) ptn = VMID;
    else                  ptn = FLOATING;
    violations[PTP_SHORTED]  = ptp == CONFLICT;
    violations[PTN_SHORTED]  = ptn == CONFLICT;
    violations[PTP_FLOATING] = ptp == FLOATING;
    violations[PTN_FLOATING] = ptn == FLOATING;

    // Bus buffer input, and the bus it drives
    input_closed = 2'(s7 === 1'b1) + 2'(s8 === 1'b1);
    violations[BUS_SHORTED] = input_closed > 1;
    violations[BUFFER_IDLE] = busen === 1'b1 && input_closed == 0;
    violations[BUFFER_OFF]  = busen !== 1'b1 && input_closed != 0;
    if (busen !== 1'b1)        bus = FLOATING;
    else if (input_closed > 1) bus = CONFLICT;
    else if (s7 === 1'b1)      bus = OUT;
    else if (s8 === 1'b1)      bus = VMID;
    else                       bus = FLOATING;

    // Amplifier and reference
    amp_restore   = s56 === 1'b1;
    filter_bypass = s9 === 1'b1;
  end

endmodule
