// ============================================================================
// comtap.va    behavioural model of the comtap amplifier
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

module comtap(elp, eln, vmid, out);

    // electrodes past S1, mid-supply reference, output to the ADC
    inout elp, eln, vmid, out;
    electrical elp, eln, vmid, out;
    electrical noisy, baseline, drive;

    // ========================================================================
    // Parameters
    // ========================================================================

    // Defaults are the tt fit of `signoff sim signoff/comtap.toml model
    // --corner tt` on the core and bias of commit 8c11f75, from its
    // params.json rounded to four figures. The CI run of commit 7ccd036 fits
    // the same figures at tt. Each corner's run fits its own.

    // gain and corners
    parameter real gain       = 98.90    from (0:inf);      // midband (V/V)
    parameter real fl         = 3.746e-3 from (0:inf);      // high-pass corner (Hz)
    parameter real fh         = 12.44e3  from (0:inf);      // upper corner with the load cl (Hz)
    parameter real fp2        = 1.570e6  from (0:inf);      // second pole of the loop (Hz)
    parameter real cl         = 5e-12    from (0:inf);      // load of the fit (F)

    // offset and input-referred noise
    parameter real vos        = 12.99e-6;                   // core offset at out, S5 and S6 open (V)
    parameter real vn_white   = 27.95e-9 from [0:inf);      // white density (V/rtHz)
    parameter real vn_flicker = 414.2e-9 from [0:inf);      // flicker density at 1 Hz (V/rtHz)
    parameter real af         = 0.8746   from (0:2];        // flicker exponent of the power
    parameter real vn_pseudo  = 19.99e-9 from [0:inf);      // pseudo-resistors at 1 Hz (V/rtHz)

    real vin, target, gm;

    analog begin

        // input noise on a 1 Ohm branch
        // The pseudo-resistors' current noise reaches the input through Cin,
        // so its density falls as 1/f in every corner.
        I(noisy) <+ V(noisy);
        I(noisy) <+ white_noise(vn_white * vn_white, "white");
        I(noisy) <+ flicker_noise(vn_flicker * vn_flicker, af, "flicker");
        I(noisy) <+ flicker_noise(vn_pseudo * vn_pseudo, 2, "pseudo");
        vin = V(elp, eln) + V(noisy);

        // high-pass corner
        I(baseline) <+ V(baseline) - vin;
        I(baseline) <+ ddt(V(baseline)) / (`M_TWO_PI * fl);

        // vos is the core's offset at out, which Cin keeps from the gain.
        target = vos + gain * (vin - V(baseline));

        // loop, second pole ahead of the output transconductance
        // out is driven by a current, as by the OTA, so the load on out sets
        // the upper corner and out needs a capacitive load of its own.
        gm = `M_TWO_PI * fh * cl;
        I(drive) <+ V(drive) - (target - V(out, vmid));
        I(drive) <+ ddt(V(drive)) / (`M_TWO_PI * fp2);
        I(out, vmid) <+ -gm * V(drive);

    end

endmodule
