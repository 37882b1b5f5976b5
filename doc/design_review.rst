.. ===========================================================================
.. design_review.rst    review findings and the runs that cover them
.. ===========================================================================

Design review
=============

1. Findings of the first review
-------------------------------

The plan was reviewed before design work began. The table below lists each
finding with its failing case, its severity, the fix and the test or run that
covers it. Runs are ``signoff sim signoff/comtap.toml BENCH --corner C``,
or the whole ``signoff run signoff/comtap.toml`` at tt, ss_cold and ff_hot.
Since the core was drawn, every bench that holds it simulates its extracted
netlist.

.. list-table::
   :header-rows: 1
   :widths: 6 24 10 25 35

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R1
     - A pfet_01v8 pair at vmid = 0.81 V (ss, 0 C) leaves no room for its
       tail, so gain, CMRR and PSRR collapse.
     - binding rows
     - Pair, tail, buffers, bias mirror and switches are pfet_01v8_lvt.
     - ``headroom`` prints each stack's margin, inputs at rest and at the
       mains peak; least 113.0 mV at tt on the extracted core, and row
       ``headroom_hot_low_supply`` repeats it at 1.62 V and 70 C. ``ac``,
       ``cmrr`` and ``psrr`` at ss_cold. All run in ``signoff run``.
   * - R2
     - NMOS folding sinks of L = 10 um give about 9 uVrms at the electrodes.
     - binding row
     - Sinks of three 20 um devices in series on 40 kOhm of res_high_po;
       output mirror degenerated; refbuf mirror 10 um long.
     - ``noise`` at tt and ss_cold, with each device's integrated share in
       its post log. At tt on the schematic, before the core was drawn, the
       sinks gave 0.29 uVrms each and the input pair 0.97 uVrms each, of
       1.66 uVrms in all. The extracted core reads 1.68 uVrms.
   * - R3
     - The bus-buffer offset, multiplied by 100 in mode 11, rails the output.
     - test
     - The procedure nulls the output before the -1 mV and +1 mV steps;
       NMOS-input bus buffer with 0.2 V of range.
     - ``gain_bench`` at tt, ss_cold and ff_hot, row ``gain_bench_mismatch``
       over 30 seeds at ss_cold (98.72 to 98.95), and the pytest case with a
       3 mV buffer offset.
   * - R4
     - A 300 mV half-cell step rails the output for seconds after power-up or
       a test mode.
     - test, operation
     - Restore mode with S1, S5, S6 and S9 closed while rst_n is low.
     - ``restore`` (pulse from mode 01) and ``powerup`` (1 ms ramp), both
       with 200 us of rst_n low, at every corner.
   * - R5
     - ngspice's default gmin of 1e-12 S sets the pseudo-resistor.
     - stretch row, honesty
     - gmin = 1e-18 S and abstol = 1e-16 A in ``[spice] options``.
     - Recorded gmin run of the ac bench, section 4.
   * - R6
     - Junction leakage at 70 C and the low MIM corner raise fL above 1 Hz.
     - stretch row
     - Four pfet_01v8 devices of minimum diffusion, with their n-well
       junctions modelled.
     - ``pseudores`` row at 70 C at every process corner, and
       ``ac.fl_hz`` at 70 C. The datasheet, section 6, states that
       ``.noise`` leaves out the junctions' shot noise, with a hand estimate
       from the CI run of commit 290bfd1 (1.19 uVrms for both resistors at
       1.70 TOhm, 1.77 uVrms at the 1.0 TOhm floor).
   * - R7
     - A dead bus (0 V or a rail) passes as zero offset.
     - test
     - Window, repeat and range checks in the tester procedure.
     - pytest cases ``tester_dead_bus_zero``, ``tester_dead_bus_rail`` and
       ``tester_clipped``.
   * - R8
     - vmid drift after power-up enters the offset reading.
     - test
     - S9 bypasses the filter in restore; V10 is read twice and averaged.
     - ``midref`` prints vmid's slope 9 ms after release; pytest cases with
       80 uV and 150 uV of drift.
   * - R9
     - The inp-side Cf drawn shorted gives 42 dB of CMRR.
     - binding row
     - Cf and pseudo-resistor in parallel on each side.
     - ``cmrr`` at tt, 30 mismatch samples.
   * - R10
     - Whole-circuit transients from a bare supply ramp take hours.
     - CI time
     - Transients start from an operating point or from restore.
     - The CI log records the time of each configuration's ``signoff run``.
       The CI run of commit db487f9, with the model, logic and flow benches
       and the planted faults, took 1037 s for ``signoff/comtap.toml`` and
       33 s for ``signoff/comtap_core.toml``, 1149 s for build, tests and
       sign-off on 8 cores. It does not print each bench's time. The one transient from
       a ramp, ``powerup``, holds the amplifier in restore throughout.

2. Findings of the second review
--------------------------------

The second review worked five more cases through the plan. Each is entered
below with what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - No.
     - Case
     - Fix
     - Test or run, and its state
   * - 1
     - Mains common mode could cut off the OTA tail while the small-signal
       CMRR row passes.
     - The allowed mains amplitude is 100 mVpp at the electrodes, which puts
       40 mV on inp and inn. The tail keeps its margin there.
     - ``headroom`` repeats every stack at the common-mode peak.
       ``function`` carries 100 mVpp of 50 Hz and its row
       ``mains_rejection`` holds the 50 Hz residue at out to 60 dB.
   * - 2
     - Restore stores the signal present at release, and the error decays
       over minutes when cold.
     - Not fixed. The datasheet, section 3, states the error and asks the
       chip to release rst_n between heartbeats or after a lead-on. The soft
       release is later work.
     - Shown by ``restore_peak``: released at the +2.5 mV peak of a
       5 mVpp, 100 Hz input, out swings 443 mV from vmid at tt on the
       extracted core (CI run of commit 290bfd1). Row ``restore_signal_peak`` (out within vmid +- 0.25 V)
       is missed and listed in ``signoff/pending``.
   * - 3
     - The pseudo-resistor wells leak to the substrate, which no simulation
       held.
     - Each well carries the kit's n-well diode. Magic extracts the well's
       capacitance but no junction, so the benches add the diode with the
       drawn well's area (7.35 um2) on the extracted core.
     - ``pseudores`` and ``ac`` at 70 C include it. The shot-noise estimate
       at 70 C is in section 5.
   * - 4
     - No minimum rst_n low time, so the part could leave restore unbiased.
     - The minimum low time is 200 us, counted from a valid supply and for
       every later pulse.
     - ``restore`` and ``powerup`` use exactly 200 us, at every corner.
   * - 5
     - Nothing held the mid-supply filter below 10 Hz.
     - ``midref`` prints the corner from the divider tap to the filter output.
     - Rows ``reference_filter`` (every corner) and
       ``reference_filter_mismatch`` (30 samples).

3. Findings of the review of the first landed circuit
-----------------------------------------------------

The landed circuit was reviewed once more, with the plan's changes that
followed it. The table below gives each finding, its fix and the test or run
that covers it. E3 and E4 concern the soft release, which is later work and
not built.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - E1
     - Restore stores the input present when rst_n rises; released at the
       +2.5 mV peak of 5 mVpp, out settles 242 mV below vmid.
     - operation, project row
     - S5 and S6 take their NMOS and PMOS gates as separate ports of
       ``comtap_amp``, driven by an inverter outside the drawn core, so the
       soft release can be added without redrawing. The release itself is
       later work.
     - ``restore_peak`` at every corner: 443 mV of swing at tt on the
       extracted core (CI run of commit 290bfd1). Row ``restore_signal_peak`` is missed and listed in
       ``signoff/pending``. ``restore``, ``powerup``, ``offset`` and
       ``gain_bench`` stay met with the split gates.
   * - E2
     - MIM bottom plates on inp and inn put 0.5 pF of substrate capacitance
       on the summing nodes.
     - binding rows
     - Every unit's top plate (capm) is on inp or inn and its metal3 bottom
       plate on ptp, ptn, vmid or out (``spice/gen_caparray.py`` and the
       drawn array).
     - ``ac``, ``noise`` and ``psrr`` at tt on the schematic moved from
       39.90 dB, 12.57 kHz, 1.66 uVrms and 79.3 dB to 39.92 dB, 12.70 kHz,
       1.66 uVrms and 79.3 dB (with the core's wire-load estimates removed
       at the same time). On the extracted core they are judged at every
       corner by ``signoff run signoff/comtap.toml``.
   * - E3
     - A soft release through the NMOS halves alone rectifies the output
       swing.
     - operation
     - Both halves released together about vmid (comtap architecture, section 3).
     - Not built: belongs to the soft release.
   * - E4
     - A slow release crosses a band of 24 to 45 degrees of phase margin.
     - operation, test
     - Gates jump to replica levels first, then ramp (comtap architecture, section 3).
     - Not built: belongs to the soft release.
   * - E5
     - The decoder is drawn by hand while its SystemVerilog is to be
       written too, so the two could disagree.
     - logic has two sources
     - The flow's netlist of sky130_fd_sc_hd cells replaces the hand-drawn
       decoder in every analog bench.
     - Built. ``rtl/comtap_tmdec.sv`` runs in the Icarus bench ``logic``
       (every code and every change between codes, and a reset test with
       tm1 and tm0 at x and z) and through the stock flow in the bench
       ``flow``. ``spice/gen_tmdec.py`` turns the flow's netlist into
       ``spice/comtap_tmdec.spice``, which every analog bench reads, and
       signoff compares it with a fresh one. The ``tgate`` bench's decoder
       check holds on it at every corner.

4. Findings of the review of the drawn core and its model
---------------------------------------------------------

The drawn core, its extraction, the model and the reports were reviewed
after the specification was met. The table below gives each finding, its
fix and the test or run that covers it. The figures named CI come from the
whole ``signoff run`` of the README's results section, and the others from
single ``signoff sim`` runs on the commit named.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - F1
     - On the extracted core with balanced leads CMRR at 50 Hz read 75.7 dB
       at tt against 105 dB on the schematic, because inn carried 4.1 fF
       more to vss than inp.
     - margin of a binding row
     - The right half of the array and of the pair's routing is the mirror
       image of the left, and the buses change places at the centre line
       (Design failures, section 25).
     - Row ``core_balance`` of ``comtap_core.toml`` holds the signed sum of
       inp's less inn's capacitance over the nets without common mode within
       +-0.25 fF, and the core bench prints each net. Row ``cmrr_layout``
       holds CMRR of the extracted core at 85 dB or more over 30 samples.
       Met in the CI run of commit 93f76a6: 0.080 fF, and 88.8 dB in the
       worst sample at tt.
   * - F2
     - At ff_hot out drifted by 0.25 V/s under 5 mVpp at 100 Hz, and
       ``thd`` read -51.8 dB.
     - stretch row, operation
     - The well on out's side of the feedback pseudo-resistor rectified the
       swing. Its middle node is now held on vss and its well at half the
       swing of out by MIM dividers (Design failures, section 28).
     - Bench ``shift`` gives the settled shift of out and row
       ``output_shift`` holds it within 10 mV at every corner: 1.01, 1.81
       and 1.25 mV at tt, ss_cold and ff_hot in the CI run of commit
       93f76a6, against 171, 176 and 91 mV before (commit 51545f5).
       ``thd`` fits a straight drift out of its window, and row
       ``thd_every_corner`` reads -71.0, -68.8 and -67.6 dB in the same run,
       against at most -60 dB. The lower corner at 70 C reads 0.458 Hz at
       ff_hot and noise 1.87 uVrms, both met.
   * - F3
     - The NMOS cascodes kept the sinks 75.3 mV above saturation at ss, low
       resistors, 1.62 V and 70 C.
     - headroom
     - The cascode bias is a replica cascode over a replica sink at vbn, so
       the folding nodes follow the sinks' saturation voltage (Design
       failures, section 18).
     - ``make crossings`` on commit 8351b55: 160.8 mV at that crossing, no
       missed row. A project row cannot name that corner, because a row may
       name only the configuration's own corners, so the crossing stays with
       ``make crossings``. ``headroom`` and ``headroom_hot_low_supply`` read
       110.3 and 106.5 mV at worst in the CI run of commit 93f76a6.
   * - F4
     - No planted fault moved a figure of the model.
     - fault rule
     - Row ``model_gain`` holds the fitted model's midband gain to the gain
       row's limits, and the fault ``feedback_unit_count`` puts a second
       feedback unit on each side of the array generator and the layout.
     - Under the fault the model's gain reads 33.93 dB at tt (commit
       59b3145 with the fault applied). The CI run of commit 93f76a6 caught
       it with the other four faults.
   * - F5
     - The flow times the decoder at -40 C only, which bounds neither end
       of 0 to 70 C.
     - logic timing
     - Timing at ss_100C_1v60 and ff_100C_1v95 as well.
     - Not built: belongs to the release work, with the decoder's
       normal-mode select.
   * - F6
     - The model's defaults mixed corners, a record figure came from the fit,
       the fit's start-up file hid signoff's, and signoff's table calls every
       row of the front end "met on the schematic".
     - documents
     - Defaults from the tt fit of one named run, the record's time constant
       labelled as the fit's, signoff's start-up lines written into the
       fit's own file, and the source of each figure given in the README
       and the datasheet from each run folder's ``cells.spice``.
     - ``tests/test_model.py`` checks that signoff's start-up lines reach
       the fit. The rest is read against the CI run of the README.
   * - F7
     - A dropout, an unsettled vmid, single bus readings and floating wells
       break datasheet claims.
     - documents
     - Datasheet sections 3, 4 and 8 and the README state them.
     - Uncommitted scratch decks on commit 441e80a (Design failures,
       sections 33 to 35).

5. Findings of the review of the changed plan
---------------------------------------------

The plan's later changes were reviewed with only the specification, the
plan and the tool notes. G1 to G3 concern the soft release, which is not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - G1
     - A release after every fall of s56 leaves the high-pass near 1 kHz
       when the gain bench steps ptp.
     - locked test rows
     - The release ramps only into normal mode.
     - Not built: belongs to the soft release.
   * - G2
     - The function rows would be read inside the release ramp.
     - locked binding rows
     - The window opens 5 ms after the ramp ends.
     - Not built: belongs to the soft release.
   * - G3
     - The release budgets leave 2 mV for the stored error.
     - project row
     - The swing is read after the ramp, and the gates reach their rails
       below a 0.5 Hz switch corner.
     - Not built: belongs to the soft release. ``restore_signal_peak``
       stays missed and pending.
   * - G4
     - A per-net balance of 0.4 fF does not hold 85 dB, because common mode
       sees the signed sum of the differences.
     - project row
     - The signed sum is held within 0.25 fF, and 0.4 fF per net stays a
       drawing guide.
     - Row ``core_balance``, as under F1. Every net is within 0.36 fF but
       the pair's drains fp and fn, which read +44.59 and -44.54 fF and
       cancel. The pair's common source follows the common mode and is left
       out of the sum (Design failures, section 25).
   * - G5
     - ``startup`` measured the bias against its own final value, so a bias
       stuck in its zero state read 0 us.
     - locked row
     - The deck takes the running value from an operating point with a
       nodeset in the running state and counts until ib_ota stays within
       5 % of it (Design failures, section 27).
     - Row ``startup_current`` holds every output's current after each ramp
       within 10 % of its running value. The fault ``bias_injector_off``
       reads 427.2 us at ss_cold (commit 8351b55 with the fault applied),
       and the CI run of commit 93f76a6 caught it.

6. Recorded gmin run
--------------------

The ac bench was rerun on the decks that ``signoff sim`` wrote at ff_hot and
ss_cold, with gmin set from 1e-12 S to 1e-19 S and abstol kept 100 times
gmin, by ``benches/gmin_sweep.sh``. The table below is its output.

.. code-block:: text

   run                gmin     fl_hz
   ff_hot             1e-12    0.690526
   ff_hot             1e-15    0.505099
   ff_hot             1e-17    0.504123
   ff_hot             1e-18    0.504159
   ff_hot             1e-19    0.504153
   ff_hot_temp_70     1e-12    0.690526
   ff_hot_temp_70     1e-15    0.505099
   ff_hot_temp_70     1e-17    0.504123
   ff_hot_temp_70     1e-18    0.504159
   ff_hot_temp_70     1e-19    0.504153
   ss_cold            1e-12    0.0563245
   ss_cold            1e-15    0.000121384
   ss_cold            1e-17    8.77263E-05
   ss_cold            1e-18    9.21841E-05
   ss_cold            1e-19    8.83979E-05
   ss_cold_temp_70    1e-12    0.484636
   ss_cold_temp_70    1e-15    0.353861
   ss_cold_temp_70    1e-17    0.35334
   ss_cold_temp_70    1e-18    0.35335
   ss_cold_temp_70    1e-19    0.353354

At 70 C, where the stretch row reads the high-pass corner, fl_hz moves by
less than 0.01 % from the chosen 1e-18 S to 1e-19 S, and the default
1e-12 S would have read it 37 % high at ff_hot. At 0 C the corner lies near
0.09 mHz, and its value scatters by about 5 % between 1e-17 S and 1e-19 S.
That scatter is numerical, and no row reads the corner at 0 C.


7. Pseudo-resistor noise at 70 C
--------------------------------

ngspice's BSIM4 gives the drain junctions of the pseudo-resistors no noise,
and the well diodes carry no current at zero bias, so ``.noise`` leaves most
of the pseudo-resistor noise out. The estimate below is by hand, for ff_hot,
where the ``noise`` bench reads 1.87 uVrms.

Each pseudo-resistor measures 1.73 TOhm at zero bias (``pseudores``), and
each of its two wells leaks 23 fA to the substrate (operating point of the
same deck). Each input node holds about 22 pF. Above the high-pass corner the
node integrates the noise current, so the band from 1 Hz to 1 kHz gives
``v^2 = S_i / (4 pi^2 C^2)`` for a white current density ``S_i``.

* Thermal noise of the zero-bias junctions, ``S_i = 4 k T / R``, gives
  0.76 uVrms per side.
* Shot noise of the 46 fA of well leakage, ``S_i = 2 q I``, gives 0.88 uVrms
  per side.

Both sides together add 1.65 uVrms, so the input-referred noise at ff_hot is
about 2.5 uVrms, against the limit of 6 uVrms.
