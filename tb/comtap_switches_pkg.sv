// ============================================================================
// comtap_switches_pkg.sv    sources and violations of the switch model
// ============================================================================

package comtap_switches_pkg;

  typedef enum logic [2:0] {
    FLOATING  = 3'd0,
    ELECTRODE = 3'd1,
    VMID      = 3'd2,
    TSTIM     = 3'd3,
    OUT       = 3'd4,
    CONFLICT  = 3'd7
  } source_t;

  // Violations, one bit each
  localparam int UNKNOWN_ENABLE = 0;
  localparam int PTP_SHORTED    = 1;
  localparam int PTN_SHORTED    = 2;
  localparam int PTP_FLOATING   = 3;
  localparam int PTN_FLOATING   = 4;
  localparam int BUS_SHORTED    = 5;
  localparam int BUFFER_IDLE    = 6;
  localparam int BUFFER_OFF     = 7;
  localparam int VIOLATIONS     = 8;

  function automatic string violation_name(int index);
    case (index)
      UNKNOWN_ENABLE: return "enable unknown";
      PTP_SHORTED:    return "ptp on two sources";
      PTN_SHORTED:    return "ptn on two sources";
      PTP_FLOATING:   return "ptp floating";
      PTN_FLOATING:   return "ptn floating";
      BUS_SHORTED:    return "out shorted to vmid through S7 and S8";
      BUFFER_IDLE:    return "bus buffer on with no input selected";
      BUFFER_OFF:     return "bus input selected with the buffer off";
      default:        return "unnamed violation";
    endcase
  endfunction

  function automatic string source_name(source_t source);
    case (source)
      FLOATING:  return "floating";
      ELECTRODE: return "electrode";
      VMID:      return "vmid";
      TSTIM:     return "tstim";
      OUT:       return "out";
      CONFLICT:  return "conflict";
      default:   return "unknown";
    endcase
  endfunction

endpackage
