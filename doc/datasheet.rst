.. ===========================================================================
.. datasheet.rst    comtap biopotential front end datasheet
.. ===========================================================================

comtap: single-channel biopotential front end with analog test access
=====================================================================

1. Description
--------------

comtap is a low-noise, AC-coupled amplifier for ECG and EEG electrodes in
SKY130, built at transistor level on the kit's 1.8 V devices. It gives a
gain of 100 (40 dB) from the electrode pair to a single-ended output at
mid-supply, which drives the input of an ADC. Both electrodes enter through
20 pF MIM capacitors, so half-cell offsets of several hundred millivolts never
reach the amplifier. The input-referred noise is below 2 uVrms from 1 Hz to
1 kHz, and the part draws about 20 uW from a 1.62 to 1.98 V supply over 0 to
70 C.

Two static pins rebuild the amplifier on chip into closed-loop benches for
its offset and its gain, which a production tester reads over one analog
test bus. A Verilog-A model fitted to the transistors stands in for it in
records too long for a circuit simulator.

The block diagram below shows the signal path. S1 to S9 are transmission
gates and PR are pseudo-resistors.

::

                                    +---||---+
                                    |   Cf   |
    elp --S1--+ ptp --||-- inp -----+---PR---+-- vmid
              S2 vmid  Cin 20p      |   S5 vmid
              S3 tstim              +------|+ \
                                           |   OTA >------+------ out (ADC, 5 pF)
                                    +------|- /           |
    eln --S1--+ ptn --||-- inn -----+                     |
              S4 vmid  Cin 20p      +---||---+------------+
                                    |   Cf   |            |
                                    +---PR---+            |
                                    +---S6----------------+
    out  --S7--+
    vmid --S8--+-- bus buffer (two-stage Miller, unity gain) --> atb

In the passband ``out = vmid + 100 (elp - eln)``. The OTA is a PMOS-input
folded cascode with an input pair of pfet_01v8_lvt in weak inversion. Cin
and Cf are unit MIM capacitors of one common-centroid array, so the gain is a
ratio of unit counts. The pseudo-resistors, four pfet_01v8 devices in series
on each side, set the high-pass corner. MIM capacitors hold each one's middle
node on vss and its well on the driven side at half that side's swing, so
that the element does not rectify the output swing. A res_high_po divider, filtered below
10 Hz and buffered, gives vmid, and a PTAT beta-multiplier biases every
block.

2. Pins
-------

The pins of the top cell ``comtap`` are listed below.

=======  =========  ===========================================================
Pin      Direction  Function
=======  =========  ===========================================================
vdd      supply     1.62 to 1.98 V
vss      supply     ground
elp      input      positive electrode
eln      input      negative electrode
out      output     amplifier output to the ADC, 5 pF load
tm1      input      test-mode pin, 1.8 V CMOS, static
tm0      input      test-mode pin, 1.8 V CMOS, static
rst_n    input      restore, active low, from the power-on reset and digital core
tstim    input      tester stimulus of the gain bench
atb      output     analog test bus, high impedance in normal mode
=======  =========  ===========================================================

3. Modes and restore
--------------------

rst_n, tm1 and tm0 select the five modes in the table below. The decoder is
static and holds every switch in restore while rst_n is low, whatever tm1
and tm0 are.

=====  =======  ===================  ===  ===  ===  ===  ======  ===  =========
rst_n  tm1 tm0  Mode                 S1   S2   S3   S4   S5, S6  S9   Bus reads
=====  =======  ===================  ===  ===  ===  ===  ======  ===  =========
0      any      restore              on   off  off  off  closed  on   nothing
1      0 0      normal               on   off  off  off  open    off  nothing
1      0 1      offset, output       off  on   off  on   closed  off  out
1      1 0      offset, reference    off  on   off  on   closed  off  vmid
1      1 1      gain                 off  off  on   on   open    off  out
=====  =======  ===================  ===  ===  ===  ===  ======  ===  =========

In restore, S5 and S6 hold the OTA at unity gain while the electrodes charge
Cin through S1, and S9 shorts the vmid filter so that vmid starts from the
divider within microseconds. rst_n must be held low for at least 200 us after
the supply is valid, and for the same time on every later pulse. The
amplifier then leaves restore with out at vmid less the OTA offset, and
``restore`` and ``powerup`` find out within vmid +- 0.15 V at once after
rst_n rises, with a 300 mV half-cell offset between the electrodes.
This holds for a first power-up and for a pulse with the electrodes settled.
While the supply is off, the unpowered switches S1 to S4 draw current from
the electrodes, which recover through their own impedance once it returns,
so after a dropout rst_n must stay low until the electrodes have settled,
several times their own time constant. Released 250 us after the supply
returned from a 1 ms dropout at 70 C, out fails to stay within
vmid +- 0.15 V: at ff_hot it was 0.68 V above vmid 1.4 ms after the
release, and at tt and 70 C 0.33 V above it 4 ms after, where the run
ended (scratch decks on the extracted core of commit 441e80a, not
committed; no bench and no CI run holds the case; Design failures,
section 33). A later restore pulse with the electrodes settled is the case
of the ``restore`` bench.

Note that restore stores the input present when rst_n rises. A release
during a signal leaves out displaced by 100 times that input, which decays
through the pseudo-resistors over seconds at 27 C and minutes at 0 C.
Released at the peak of a 5 mVpp input, out swings 458 mV from vmid
(``restore_peak`` at tt on the extracted core, CI run of commit 93f76a6),
against the project's 250 mV.
This row is not met. The chip should release rst_n between heartbeats or
after a lead-on, and a soft release that removes the error is later work.

4. Electrical characteristics
-----------------------------

The tables of this section are generated from one run of
``signoff run signoff/comtap.toml``, named in their first lines. Min and Max
are over the three sign-off corners and, where a row has them, the 30
fixed-seed mismatch samples. Typ is the value at tt, or the mean of the tt
samples for a row that has only samples. The corners are listed below.

=======  =======  ======  ===========  =====================
Corner   Process  Supply  Temperature  Resistors, capacitors
=======  =======  ======  ===========  =====================
tt       tt       1.80 V  27 C         typical
ss_cold  ss       1.62 V  0 C          high
ff_hot   ff       1.98 V  70 C         low
=======  =======  ======  ===========  =====================

The Source column says what was simulated. "extracted" is the drawn core
(OTA, capacitor array, pseudo-resistors, S5 and S6) from its Magic
extraction with the other blocks as schematics with junction areas and
estimated wire loads. "schematic" is every block as a schematic. The
loop-gain benches and ``cmrr`` wire the core from its schematic cells, as the
probe must break the loop inside it and the specification judges CMRR on the
schematic. "model" is the Verilog-A model, and the logic rows come from the
RTL in Icarus and the routed decoder. signoff's own table of the run labels
every row of ``signoff/comtap.toml`` "met on the schematic", because the
configuration is of kind models, while the netlist of every bench marked
"extracted" is the drawn core's extraction: each such run folder's
``cells.spice`` starts the block ``comtap_amp`` with "extracted by Magic".

.. include:: characteristics.rst

At 70 C the lower corner is taken with the wells and middle nodes of the
pseudo-resistors tied at DC to inp and inn, as every front-end bench ties
them. Left floating, as on the chip, they settle lower and the corner is
lower than the table gives: 0.354, 0.277 and 0.229 Hz at ff_hot, tt and
ss_cold at 70 C, from scratch decks of the ``ac`` bench without the ties on
the extracted core of commit 441e80a, which are not committed or run in CI
(Design failures, section 35).

The limits of the rows named bias_running, headroom, restore, gain_bench,
mains_rejection, cmrr_layout, output_shift, thd_every_corner,
pseudoresistor_hot, reference_filter, bus_leakage, switch_resistance,
decoder, model_gain, startup_current, startup_idle and restore_signal_peak
are the project's. The others are the specification's. The project row
restore_signal_peak is the one row that is not met (section 3).

5. Typical performance curves
-----------------------------

The curves below come from ``make plots`` on commit 7ccd036, which runs
``ac``, ``noise`` and ``output`` at the three corners on the extracted core
with ``signoff sim`` and draws them with ``doc/plot_datasheet.py``. They
show the frequency response, the input-referred noise density with the
electrode resistors noiseless, and the output during the slew step of the
``output`` bench.

.. image:: comtap_response.png

.. image:: comtap_noise.png

.. image:: comtap_slew.png

6. Figures that the simulation leaves out
-----------------------------------------

ngspice's BSIM4 has no junction shot-noise source. At 70 C the pseudo-resistors
conduct mainly through their p+ to n-well junctions at zero bias, whose shot
noise equals the thermal noise of their conductance, ``4kT/R``. It reaches
the input through Cin, as ``in / (2 pi f Cin)``. With R = 1.70 TOhm (the
least value of ``pseudoresistor_hot`` in the CI run of commit 93f76a6, from
the schematic) and Cin = 20 pF, each resistor adds
0.84 uVrms from 1 Hz to 1 kHz, and both together 1.19 uVrms. At the
project's floor of 1.0 TOhm and the low-corner Cin of 17.5 pF, both add
1.77 uVrms. Added in quadrature to the worst ``.noise`` figure of the same
run, 1.87 uVrms at ff_hot on the extracted core, they give 2.22 and
2.58 uVrms, against the specification's 6 uVrms.
This is a hand estimate, not a simulation, and it is an upper bound of what
is left out, because ``.noise`` already holds the channel noise of the same
devices.

The other figures not covered are the following.

* The release at a signal peak is not met (section 3).
* The ``shift`` bench gives the settled shift of out from the 100 Hz
  amplitude across each junction of the pseudo-resistors, not from a
  transient, because below 50 C the currents lie far under the simulator's
  current tolerance. At ff_hot a 0.3 s transient run out to its settled
  value reads 3.6 mV against the bench's 1.1 mV, both within the 10 mV row.
  That transient was a scratch deck on the extracted core of commit
  e380263, and is not committed or run in CI.
* The top of the electrode range lies 0.15 V below vdd at ff_hot, where the
  open switches S2 to S4 begin to conduct (table of section 4).
* An overload of about 0.5 ms near the upper rail at 70 C leaves out about
  0.45 V low when it ends, because the open S6 leaks into inn. A restore
  pulse clears it. This was read from the waveform of the ``output`` bench
  at ff_hot on the extracted core (``signoff sim`` on the sources of commit
  6cc58a0) and is not a printed figure.
* Pad, ESD and package capacitances are not modelled, so the input
  impedances are upper bounds.

7. Behavioural model
--------------------

``model/comtap.va`` models the amplifier between its electrodes, vmid and
out in Verilog-A, compiled with OpenVAF. It is continuous-time, and its
equations are

::

    vin    = v(elp, eln) + vn
    base   = vin / (1 + s / (2 pi fl))                  high-pass corner
    target = vos + gain (vin - base)
    drive  = (target - v(out, vmid)) / (1 + s / (2 pi fp2))
    i(out) = 2 pi fh cl drive                           into the load cl

so that out follows target through a loop whose unity-gain frequency is fh
with the 5 pF load cl and whose second pole is fp2. The input noise vn has a
white term, a flicker term with a fitted exponent, and a term that falls as
1/f in density for the pseudo-resistors. The model has no common-mode path,
no input current and no output limit, and out needs its capacitive load.

The command bench ``model`` runs at every corner. It simulates the extracted
core, biased by the schematic of ``comtap_bias`` as in the front end, with
the electrode impedances and the 5 pF load, fits the gain, both corners, the
second pole and the noise with scipy, writes the parameters, and runs the
model in ngspice at the same corner with the same sources. The locked row
model_agreement holds the model's upper corner within 10 % of the
transistors'. The model table of section 4 gives the transistor and model
figures side by side.

A record too long for the transistors is run on the model fitted at tt by
``make model-record``: 10 s of an ECG-like waveform with a 1 mV R wave at
72 beats per minute, a 300 mV electrode offset, 100 mVpp of 50 Hz common
mode and 20 uVpp of differential mains pickup. The model has no
common-mode path, so only the pickup reaches out (0.99 mV there). Its run
on the circuit of commit 7ccd036 gave the figures below, from the model.

=============================================  ==========
Figure                                         Value
=============================================  ==========
R wave at out against 100 times the input      0.9890
Spread of the R wave over the record           0.0038 %
Time constant of the fitted lower corner       42.5 s
Drift of the baseline over the record          -1.31 mV
=============================================  ==========

The time constant is not measured on the record. It is that of the
model's fitted high-pass corner at 27 C, so the record's own mean leaves out
over tens of seconds.

8. Test mode and tester procedure
---------------------------------

In the offset bench (modes 01 and 10) both outer plates and the
non-inverting input sit on vmid and S6 closes the OTA at unity gain, so out
lies at vmid less the OTA's open-loop offset. The bus reads out in mode 01
(V01) and vmid in mode 10 (V10) through the same buffer, whose own offset
therefore cancels. ``tester/comtap_tester.py`` reads V10, V01 and V10 again
and gives ``Vos = V10 - V01``, with the mean of the two V10 readings.

In the gain bench (mode 11) tstim drives ptp in place of the electrode. The
procedure sets tstim to V10, nulls the output by moving tstim until the bus
reads V01 within 2 mV, and then reads V1 and V2 with tstim 1 mV below and
above that level. The gain is ``(V2 - V1) / 2 mV``.

The readings need a settled vmid, so they start at least five time
constants of the mid-supply filter after rst_n rises (row reference_filter
gives its corner). Each offset reading, V10 and V01, is averaged over at
least 20 ms, because the bus carries the noise of the reference and both
buffers, and two single wideband readings of a good part can differ by more
than 100 uV. ``.noise`` at atb on the tester load gives 58 to 61 uVrms from
0.1 Hz to 100 kHz in modes 01 and 10 at the three corners (scratch decks on
the extracted core of commit 441e80a, not committed or run in CI; Design
failures, section 34). In mode 11 each null reading and V1 are taken 1 ms
after mode 11 is entered from mode 01, which the procedure returns to
before each of them, and V2 1 ms after tstim steps up, as the
``gain_bench`` bench takes them, because out decays through the high-pass
corner, fastest at 70 C.

The procedure rejects the readings listed below.

==============================================  ===============
Reading                                         Rejected when
==============================================  ===============
V10 against vdd/2                               off by over 50 mV
The two V10 readings                            apart by over 100 uV
V01 against V10                                 apart by over 20 mV
Null search                                     not done in four steps
V1 and V2 against V01                           off by over 0.15 V
Gain                                            outside 80 to 120
==============================================  ===============

The rows offset_readout and gain_bench of section 4 hold the procedure's
offset against the OTA's open-loop offset in the same run, and its gain
against the specification's gain window.

9. Test-mode decoder
--------------------

The decoder is ``rtl/comtap_tmdec.sv``, a static function of rst_n, tm1 and
tm0 in which every output is gated by rst_n. The Icarus bench ``logic`` runs
it around a behavioural model of the switch network through every code and
every change between codes, and holds tm1 and tm0 at x and z under reset.
The stock OpenROAD flow for sky130hd places and routes it at the slow
(ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 %
derate, against a 20 ns virtual clock of the digital core that drives the
pins. In the flow run of the CI run of commit 93f76a6 it has 21 cells in
131 um2. Its netlist of sky130_fd_sc_hd cells, turned
into ``spice/comtap_tmdec.spice`` by ``spice/gen_tmdec.py``, is the decoder
of every analog bench. The rows logic_bench, logic_reset, logic_setup_slack,
logic_hold_slack and logic_routed of section 4 give its figures.

10. Layout
----------

The drawn core, ``comtap_amp``, measures 326 x 341 um (0.111 mm2, the
area figure of ``signoff run signoff/comtap_core.toml`` in the CI run of
commit 93f76a6). The capacitor array of 202 units lies above the OTA in
common centroid with a ring of dummy units, and its right half is the mirror
image of its left, with the feedback units in the lowest row of the two
centre columns. Every top plate is on inp or inn and every bottom plate on a
driven node. The summing buses and the input pair's gate buses change places
at the centre line, so that each half of the core is the mirror image of the
other with inp and inn exchanged. The input pair is one interdigitated row
of 56 fingers with dummies at both ends, in a well of its own on the common
source. S5, S6 and the two pseudo-resistors, each with its MIM holds, sit
between array and OTA as mirrored pairs.

The same run found zero DRC errors and an LVS match, and the figures below
from the core bench on the extracted core at tt. A balance figure is the
extracted capacitance of inp to that net less the capacitance of inn to it,
with the units' own plates left out. Nets not listed read 0.000 fF.

===============================================  ==========  =================
Figure                                           Value       Limit
===============================================  ==========  =================
Midband gain of the core alone, worst corner     39.89 dB    39.5 to 40.5 dB
Coupling out to inn beyond Cf's own plates       0.652 fF    at most 1 fF
Coupling out to inp                              0.297 fF    --
Balance to vss                                   0.004 fF    --
Balance to vdd                                   -0.003 fF   --
Balance to vmid                                  0.353 fF    --
Balance to out                                   -0.355 fF   --
Balance to ib                                    0.032 fF    --
Balance to the pair's drains fp and fn           44.589 and  --
                                                 -44.540 fF
Signed sum of the balance over these nets        0.080 fF    within +-0.25 fF
===============================================  ==========  =================

The pair's drains run beside its gates in every finger, and the two cancel
in the sum. The pair's common source follows the common mode and is left
out.

.. image:: comtap_amp_layout.png
