// ============================================================================
// comtap_tmdec.sv    static test-mode decoder of comtap
// ============================================================================
// Every output is an AND with rst_n or an OR with its inverse, so reset
// gives restore even while tm1 and tm0 are unknown or floating.

module comtap_tmdec (
  input  logic rst_n,
  input  logic tm1,
  input  logic tm0,
  output logic s1,
  output logic s2,
  output logic s3,
  output logic s4,
  output logic s56,
  output logic s7,
  output logic s8,
  output logic s9,
  output logic busen
);

  // Electrodes and outer plates
  assign s1 = !rst_n | (!tm1 & !tm0);
  assign s2 = rst_n & (tm1 ^ tm0);
  assign s3 = rst_n & tm1 & tm0;
  assign s4 = rst_n & (tm1 | tm0);

  // Amplifier restore and mid-supply bypass
  assign s56 = !rst_n | (tm1 ^ tm0);
  assign s9  = !rst_n;

  // Test bus
  assign s7    = rst_n & tm0;
  assign s8    = rst_n & tm1 & !tm0;
  assign busen = rst_n & (tm1 | tm0);

endmodule
