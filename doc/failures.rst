.. ===========================================================================
.. failures.rst    design failures met while building comtap
.. ===========================================================================

Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from
``signoff sim`` runs on the schematic unless stated.

1. Operating points that silently fell back
-------------------------------------------

**Failure.** With gmin at 1e-18 S every bench that holds ``comtap_amp``
printed plausible but wrong figures at 27 C and 0 C. The ac bench read
-107 dB of gain. ngspice had failed Newton, gmin stepping and source
stepping, and then took a transient operating point that left inp, inn and
vmid hundreds of millivolts from DC, with no error.

**Cause.** The wells and middle nodes of the pseudo-resistors connect only
through junctions at zero bias, about 1e-20 S at 27 C. The matrix then spans
more orders of magnitude than Newton can resolve. Shunts of 1e15 and 1e14 Ohm
on those nodes did not help, and 1e13 Ohm did but would have set the
high-pass corner at 70 C. A longer pseudo-resistor channel and removing the
well diodes changed nothing.

**Fix.** Each well and middle node is tied to the outer end of its
pseudo-resistor by 1e30 H in the testbenches (``benches/frontend.inc``). The
inductor is a short at DC and open at every analysed frequency. At 0 C inp
and inn failed in the same way, so they are tied to vmid and out in the same
manner below 50 C only, through a behavioural conductance that opens above
it. At 70 C they converge free, and the wells' leakage sets their level.
Every operating-point bench prints ``idd_ua``, held to a project row, so a
dead or fallen-back point fails.

2. Power-up instance fed through the tester pin
-----------------------------------------------

**Failure.** The first power-up case of the restore bench left out at the
rail after release.

**Cause.** The second instance shared the bench's tstim source at 0.9 V while
its own supply started at 0 V. S3's junctions then powered the part to about
0.7 V before the ramp, and the 47 nF electrode capacitors charged to a
different level. Their 2.4 ms discharge after release was a real 0.36 V
differential step.

**Fix.** The power-up case is a bench of its own (``benches/powerup.sp``), in
which tstim and the electrodes rise with the supply.

3. Loop probes inside the buffers
---------------------------------

**Failure.** The first cuts of ``comtap_refbuf`` and ``comtap_atbbuf`` carried
a 0 V source in their feedback wire so that the stability benches could
inject into the loop. That is an ideal element inside the IP, which layout
versus schematic would also reject.

**Fix.** Both buffers now bring their inverting input out as a port ``fb``.
``comtap_midref`` and ``comtap_testnet`` tie it to the output, and the
stability benches put their probe between the two.

4. Offset servo that found a false solution
-------------------------------------------

**Failure.** The first open-loop offset measurement drove inn from out with a
gain of 1000 in a bench voltage source. In mismatch samples the operating
point settled with inn near 2.8 V, where the input pair is cut off, and the
bench read an offset of -2.1 V.

**Cause.** The servo loop has a second, latched solution outside the input
range, and Newton can reach it.

**Fix.** inp is tied to vmid and inn is bisected between vmid - 20 mV and
vmid + 20 mV by the sign of out - vmid, 16 steps to 0.6 uV.

5. Readings cut to six digits
-----------------------------

**Failure.** The tester procedure computed an offset of exactly -10 uV from
readings that differed in the seventh digit.

**Cause.** ngspice's ``echo $&vector`` prints six significant digits, and
vectors made after an analysis vanish with the next one.

**Fix.** The readings are printed with ``print``, which gives eleven digits,
and the benches keep every value that must outlive an analysis in vectors
made before the first one.

6. Cascoded beta-multiplier with a slow start
---------------------------------------------

**Failure.** A cascoded core for ``comtap_bias`` took 160 us to start at
ss_cold, against the limit of 100 us.

**Cause.** The cascode bias was derived from the core, which gave the loop a
second low-current state.

**Fix.** The cascode was removed from the core. The bias current now moves
about 8 % per volt of supply.

7. Model bins that stop a run
-----------------------------

**Failure.** An nfet_01v8 or pfet_01v8 of W = 0.42 um and L = 20 um stops the
ss corner with "Pclm not positive".

**Fix.** Long devices are built from series devices of at most 10 um, or are
made wider.

8. First transient step in mismatch samples
-------------------------------------------

**Failure.** Two of 30 mismatch samples of ``gain_bench`` at ss_cold stopped
at the first step after the operating point with "timestep too small" on a
pseudo-resistor well diode. Smaller inductor anchors, gear integration and
more iterations changed nothing.

**Fix.** The gain bench sets ``rshunt`` to 1e15 Ohm. inp and inn then have a
time constant of 2e4 s, against the 2 ms of each reading. The ac and noise
benches do not use it, because there it would move inp at 27 C.

9. Pseudo-resistor read with anchored wells
-------------------------------------------

**Failure.** The first pseudo-resistor bench tied both wells to one terminal
at every temperature, which reads 1.97 TOhm at ff_hot against 1.73 TOhm with
the wells free.

**Fix.** The anchors open above 50 C, where the wells converge on their own,
so the row reads the free value.

10. Cascode headroom at ff_hot
------------------------------

**Failure.** The first full run at every corner put the diode-side PMOS
cascode of the OTA (xcpp) at 82.6 mV above saturation at ff_hot, against the
project's 100 mV.

**Cause.** The self-bias resistor between the mirror gates and the cascode
gates dropped 0.17 V, which gave the mirror margin to spare and took it from
the cascode, most of all where the low-Vt devices need the least Vsg.

**Fix.** The resistor was cut from 300 kOhm to 255 kOhm. The least stack
margin is now 105.9 mV at ff_hot, 111.6 mV at tt and 115.6 mV at ss_cold.

11. Release of restore at a signal peak
---------------------------------------

**Failure.** ``restore_peak`` at tt releases rst_n at the +2.5 mV peak of a
5 mVpp, 100 Hz differential input. out then settles 242 mV below vmid and
swings 468 mV from it, against the project's vmid +- 0.25 V.

**Cause.** Restore holds inp and inn at vmid while Cin charges to the
electrodes, so the input present at release is stored on Cin. The
pseudo-resistors then remove it with a time constant of seconds at 70 C and
of minutes when cold.

**Fix.** None yet. The row ``restore_signal_peak`` is missed and stands in
``signoff/pending``.

12. Coupling from out to inn in the first drawn core
----------------------------------------------------

**Failure.** The first assembly of the drawn core passed DRC and LVS, but its
extraction put 10.89 fF between out and inn. Of that, 9.49 fF is the plate
capacitance that Magic extracts inside every MIM unit's outline
(``make unit-plate``), so 1.40 fF lay beyond the feedback unit against the
1 fF that the plan allows.

**Cause.** Magic extractions of the core with single parts removed split the
excess. S6 gave 0.68 fF, most of it between the full-length drain and source
strips of its 4 um PMOS, across the gate. The out lead to the OTA crossed
under the metal3 inn trunk and gave 0.43 fF. The array itself gave 0.29 fF.

**Fix.** The pass gate's PMOS carries no source or drain metal and short
contacts only near its lower end, and its two diffusion paths are spread
apart between the devices. inn hops onto a 0.6 um metal4 strap where out
passes under it on a thin metal2 line. The core bench now prints the excess
as ``out_inn_extra_ff`` (0.784 fF at tt), and the row ``out_inn_coupling``
of the core's configuration holds it below 1 fF.

13. Probes of the core's inner nets after extraction
----------------------------------------------------

**Failure.** With the core extracted, every bench of the whole front end
read nonsense at tt: the ac bench gave -35 dB of gain after gmin stepping
and source stepping had failed.

**Cause.** signoff renames a probe of a drawn cell's inner net only one level
below the deck's own instance (``xdut.xr.middle`` becomes ``xdut.xr_middle``).
The front end's DC anchors and well diodes named nets two levels down, inside
``xdut.xamp``. They landed on new, unconnected nodes, so the
pseudo-resistor wells were left to float at gmin 1e-18 S.

**Fix.** The pseudo-resistor's wells and middle node are ports of
``comtap_pseudores``, so they are nets of ``comtap_amp`` with one name on
the schematic and on the extracted core (``xdut.xamp.prp_well_a``).

14. Replica ratio of the sink resistors
---------------------------------------

**Failure.** The stack margin of the top sink device read 102 mV at tt on
the extracted core against 111.6 mV on the schematic.

**Cause.** The OTA layout drew the sink resistors as one 40 um piece and
their replica as 22 pieces of 20 um. The kit's model adds a head resistance
and 0.247 um of body to every piece, so the replica read about 2 % high, vbn
rose by 6 mV and the sinks ran 3 % above eleven times the replica current.

**Fix.** Each sink resistor is two 20 um pieces, the replica's unit, so the
ratio holds with the heads. The margin rose by only 2.3 mV, and the rest of
the loss was met by the fix of failure 15.

15. Stack margin at the crossings
---------------------------------

**Failure.** The crossings (Corner crossings, section 4) put the top sink
devices at 93.5 mV above saturation at ff, 1.62 V and 70 C, and at 79.2 mV
with high resistors at ff, 1.98 V and 70 C, against the project's 100 mV.
On the extracted core the PMOS cascode xcpp then fell to 98 mV at ff_hot.

**Cause.** The folding nodes follow the NMOS cascode bias, the drop of four
diode-connected 10 um pieces, which falls with the fast NMOS threshold at
70 C and with a lower bias current when the resistors are high. The
self-bias resistor between the mirror and cascode gates carries more
current on the extracted core, which takes headroom from xcpp.

**Fix.** A fifth 10 um piece lifts the folding nodes by about 50 mV, and the
self-bias resistor was cut from 255 kOhm to 222 kOhm. The least margin is now
113.0 mV at tt, 110.5 mV at ff_hot and 113.5 mV at ss_cold, and 102.3 to
118.1 mV at the four crossings. The row ``headroom_hot_low_supply`` holds the
margin at 1.62 V and 70 C on every process corner in CI. The fifth piece
costs some output swing on the NMOS cascodes: THD at tt on the schematic
went from -71.2 dB without it to -67.3 dB with it, inside the stretch row's
-60 dB.

16. Offset bench at one mismatch sample
---------------------------------------

**Failure.** After the changes of failure 15, the open-loop operating point
of the offset bench failed for one of the 30 samples at tt. ngspice stepped
gmin and the sources in vain, and the transient operating point stopped with
a time step too small. At ss_cold two samples fell into a false state whose
readings differ by 320 mV, which the tester procedure rightly rejects.

**Cause.** Newton needs more than its default 100 iterations for some
samples in mode 11, under the start-up file that signoff gives ngspice
(ngbehavior hsa). The bench also stepped from mode 10 straight into mode 11
with the bench wires closed around the OTA.

**Fix.** The bench sets ``itl1`` to 1000 and takes an operating point in
mode 11 before it closes the wires. The intermediate operating point alone
did not mend the failing sample under signoff, and the iteration limit did.
Every sample then converged at tt, ss_cold and ff_hot.

17. Common-mode rejection of the extracted core
-----------------------------------------------

**Failure.** None against a limit, but the whole circuit's rejection of
100 mVpp of mains fell from 94.6 dB on the schematic to 75.7 dB on the
extracted core at tt (row ``mains_rejection``, at least 60 dB), and the
cmrr bench read 74.4 to 77.5 dB over its 30 samples when it ran on the
extracted core.

**Cause.** The array's buses are not mirror images. The ptp bus runs farther
from the core than the ptn bus, and the inn bus nearer than the inp bus, so
inn couples 2.7 fF more than inp to the two outer plates. Against the
209 fF of Cf that converts common mode to about -78 dB of differential
signal.

**Fix.** None needed for the rows. The specification judges CMRR on the
schematic, so the cmrr bench wires the core from its schematic cells
(90.3 dB at tt, worst sample). A trim of the bus coupling is left for a
later revision of the array.

18. NMOS cascode margin with low resistors at 70 C
--------------------------------------------------

**Failure.** Read at ss transistors with low resistors and capacitors,
1.62 V and 70 C, a point that joins a listed crossing with the row's own
temperature and supply, the p-side NMOS cascode xcnp keeps 75.3 mV above
saturation against the project's 100 mV (Corner crossings, section 5).

**Cause.** The NMOS cascode bias is the drop of a diode-connected stack, so
it follows the NMOS threshold rather than the sinks' saturation voltage.
Lowering it would take the margin from the top sink devices, which keep
126 mV at ff with high resistors. The schematic keeps 101.1 mV at the same
point. The drawn resistor pieces read 4 to 5 % above the schematic devices,
which lowers the drain of xcnp by 38 mV. A smaller self-bias resistor would
move that margin to the mirror device xmpp, which keeps 114.0 mV there.

**Fix.** The five diodes gave way to a replica of the sink under a replica
of the cascode. Three 4.4 um by 20 um devices at vbn on their own 22 pieces
of the sinks' resistor unit carry the 0.25 uA of xb2, so the drain of the
replica sink follows the sinks' own stack voltage, and a 0.42 um by 10 um
diode above it sets the folding nodes about 0.18 V higher at tt. The replica
sink is 10 % wider than its share of the current, because at the matched
width its drain has no defined level, and 4.0 um gave 208 mV against 129 mV
at 4.4 um at tt on the schematic. On the extracted core, xcnp keeps
160.8 mV at the case, and the top sink devices keep 120.0 to 163.3 mV over
the sign-off corners, the crossings and 1.62 V and 70 C on every process
(``signoff sim`` of ``headroom`` at each corner, commit 039813d). The PMOS
devices did not move.

19. Distortion at ff_hot
------------------------

**Failure.** None against a row, because THD is specified at tt only, but
``thd`` read at ff_hot gives -51.8 dB on the extracted core and -52.7 dB on
the schematic, against -66.4 dB at tt and -63.4 dB at ss_cold. Without the
fifth cascode-bias piece the schematic reads -53.2 dB there, so that change
is not its cause.

**Cause.** Not traced at first. The same bench on the standard-cell decoder
(``signoff sim signoff/comtap.toml thd --corner ff_hot`` on commit e666ae0)
reads -51.82 dB. The datasheet states the figure beside the row. Failure 28
gives the cause and the fix.

**Fix.** See failure 28.

20. Transients that stopped at their first time point
-----------------------------------------------------

**Failure.** After the pseudo-resistor nodes became ports, ``restore`` at tt
stopped at its initial time point ("timestep too small"), naming one of the
well diodes. Dropping that diode, or adding the pair's well diode, let it
run, so the failure moved with small changes of the netlist.

**Cause.** The DC anchors are 1e30 H inductors. Once the transient starts,
their branch equations carry terms near 1e36, which swamp the femtoampere
currents of the wells in double precision.

**Fix.** Every transient bench that uses the anchors lowers them to 1e12 H
before ``tran``. That is still open on the time scale of each run (1.6e-15 S
at 100 Hz, against 1.3e-10 S for Cf), and the DC operating point, where the
inductors are shorts, is unchanged. ``restore`` then runs at every corner.

21. Model fitted at a bias that the front end never has
--------------------------------------------------------

**Failure.** The first cut of the ``model`` bench biased the extracted core
from a fixed 0.5 uA sink, as the ``core`` bench does. Its transistor upper
corner read 13.00 kHz at ss_cold and 11.30 kHz at ff_hot, against 10.62 and
14.59 kHz in the front end's ``ac`` bench, so the model matched a core that
the chip does not contain at the two extreme corners.

**Cause.** The beta-multiplier's current is PTAT and follows the resistor
corner, and the OTA's transconductance follows that current.

**Fix.** The bench lists ``comtap_bias`` beside the core and biases the core
from it, on a supply of its own so that the core's current is still read
alone. The core's upper corner then reads 10.74, 12.45 and 14.64 kHz at
ss_cold, tt and ff_hot.

22. Electrode range short of the upper rail at ff_hot
-----------------------------------------------------

**Failure.** None against a row. The ``input`` bench finds the electrode DC
level at which the gain at 10 Hz moves by 0.1 dB. At ff_hot the top of that
range is 1.83 V, 0.15 V inside the 1.98 V supply, while the pin table of the
plan allows any level within the supply.

**Cause.** Once ptp passes a rail, the open low-threshold devices of S2 and
S3 (and S4 on ptn) conduct below threshold, and the electrode's source
impedance then carries their current. At tt with elp at 1.75 V each leaks
0.9 nA. Their junctions carry only picoamperes.

**Fix.** None yet. Standard-threshold PMOS halves in S2 to S4, or T-switches
with their middle node on vmid, would remove it. The datasheet states the
range as measured.

23. Output offset after an overload at 70 C
-------------------------------------------

**Failure.** None against a row. In the ``output`` bench at ff_hot, out held
near the upper rail for about 0.5 ms comes back about 0.45 V low (about
60 mV at tt, none at 0 C), and then recovers only through the
pseudo-resistors.

**Cause.** The open S6 leaks into inn while out sits near vdd, 0.22 nA with
out at 1.70 V at ff_hot, and the charge collects on Cf.

**Fix.** None yet. A restore pulse (rst_n low) clears it, as after any
overload. The soft release, which is later work, must take it into account.

24. Runs that stopped on the standard-cell decoder
--------------------------------------------------

**Failure.** The first CI run with the flow's decoder netlist lost three
runs that had passed on the hand-drawn decoder. ``function`` and
``restore_peak`` at ss_cold stopped with "timestep too small" at the rising
edge of rst_n, naming the node ib_ota, and the operating point in mode 11 of
``offset`` failed at tt in mismatch sample 14, ending on a singular matrix
at the enable inverter of S1.

**Cause.** Not traced beyond this. The transients failed only with
ngspice's hsa behaviour, which signoff sets, and only with rst_n driven
straight from an ideal source. Driving every pin of the offset bench through
1 kOhm and 50 fF made four other samples fail instead, in modes 01 and 11,
so the operating points of that bench depend on small changes of the
netlist.

**Fix.** ``function`` and ``restore_peak`` drive rst_n through 1 kOhm and
50 fF, as the digital core's output would, and pass at ss_cold (39.91 dB and
0.419 V). The offset bench takes the open-loop offset from normal mode
instead of mode 11, with S5 and S6 open in both. Sample 1 reads the same
offset either way to 4 nV. At tt, samples 14, 21, 23, 24 and 26, which had
failed in one of the two trials, converge, as do samples 5, 9 and 17.

25. Common-mode rejection of the drawn core
-------------------------------------------

**Failure.** With balanced leads and no mismatch, ``cmrr_layout`` read
75.7 dB at tt, 76.7 dB at ss_cold and 74.9 dB at ff_hot on the extracted
core, against 105 dB for the schematic. The core bench summed inp's
extracted capacitance less inn's over the nets without common mode to
-3.69 fF, of which -4.11 fF was to vss, and out coupled 0.72 fF to inp.

**Cause.** The halves of the core were not mirror images. In the array the
negative feedback unit's top plate dropped 50 um on metal5 over the centre
dummies, while the positive unit joined the next inp column. No column right
of the centre was flipped, so inn's end column faced the vss strap of the
dummy column. The inn bus ran nearer the core, longer and with a jog. In the
OTA the inn gate bus ran next to the pair's well and the inp bus over the
substrate, which gave inp 4.4 fF more to vss in the OTA alone, and the four
cs risers of the tail ran over the gates of inn units. The review put the
fault on the bus coupling to ptp and ptn (failure 17), but inp and inn
carry 984.25 fF each to those two nets.

**Fix.** The right half of the array is the mirror image of the left. Like
columns stand in pairs, top plate to top plate, so that no top plate faces
a dummy or a line. The feedback units sit in the lowest row of two centre
columns, each with a tap as short as any column's. The summing buses and
the pair's gate buses change places at the centre line, every tap and
riser crosses the other input's bus once, and the cs risers run over
source strips between an inp and an inn unit. vmid carries the mirror image
of out's line to the OTA across inp. The sum reads +0.079 fF, vss +0.004,
vmid +0.344 and out -0.346 fF, and out couples 0.297 fF to inp. On the
extracted core CMRR reads 101.2 dB at tt, 104.6 dB at ss_cold and 96.7 dB
at ff_hot, and 90.9 dB in the worst of 30 samples at tt. A fn bar drawn on
over the end units, to match the fp bar, moved the sum to +0.207 fF and was
taken out again.

The pair's common source is left out of the sum, because it follows the
common mode. In the cmrr_layout deck at tt, 2 fF added from inp to cs moved
CMRR by 1.3 dB, and 2 fF from inp to vss by 21 dB. The ABBA order puts inp
units beside the dummies at both ends of the pair, which leaves inp 0.25 fF
more to cs.

26. Floating dummies of the centre columns
------------------------------------------

**Failure.** The first extraction of the mirrored array failed LVS with one
MIM device too many, its top plate on vss and its bottom plate open, and
Magic and KLayout then found four metal4 strips under 0.3 um at the ends of
the dummy columns.

**Cause.** The bars that tie each dummy column's top plates to its bottom
plates ended at the centre of the strap, not at its edge. On a flipped
column the bar missed the strap altogether, and on the end columns it left
a strip 0.26 um wide.

**Fix.** Each bar spans both strips to their outer edges, whichever side of
the column the strap is on.

27. Start-up time read against the bias's own final current
------------------------------------------------------------

**Failure.** ``startup`` counted t_us until ib_ota stayed within 5 % of its
own last sample. A bias stuck in its zero state settles at once to its
leakage, so t_us read 0 and the locked row passed. With the injector's gate
tied to vss the bias still started, on leakage alone, in 54 us after the
fast ramp at tt and in 427 and 412 us at ss_cold.

**Cause.** The reference of the measurement came from the run it judged.

**Fix.** A third copy of the bias on the steady supply gives the running
value of each output from an operating point with a nodeset in the running
state, and the deck prints no figure if that copy's ib_ota is below 0.1 uA.
t_us now counts until ib_ota stays within 5 % of the running value, up to
the end of the run if it never does, and the project row
``startup_current`` holds every output's current after each ramp within
10 % of its running value. The planted fault ``bias_injector_off`` wires the
injector's gate to vss, and ``startup`` reads 427.2 us at ss_cold under it.

28. Shift of out under a signal
-------------------------------

**Failure.** ``thd`` at ff_hot read -51.8 dB, and out drifted down by
0.25 V/s in the window of the bench.

**Trace.** On the extracted core at ff_hot, averaged from 40 to 60 ms with
5 mVpp against none, the feedback pseudo-resistor puts 43.5 fA more into inn
and S6 0.01 fA. With S6 removed the drift stays (-0.24 V/s), and with the
pseudo-resistor replaced by an ideal 1.7 TOhm it vanishes.

**Cause.** The well of the pair on out has its capacitance to the substrate,
so it stays put while out swings. It charges through its forward junction on
the peaks of out and discharges only through reverse leakage, and the charge
it collects reaches inn through the middle node. The settled shift is the
rectified offset of the junctions, ``nVt ln I0(a / nVt)`` for an amplitude
``a``, so it hardly depends on temperature. The ``shift`` bench reads 91, 171
and 176 mV at ff_hot, tt and ss_cold, and a 0.3 s transient at ff_hot run out
to its settled value gives 141 mV. At 27 C and 0 C the shift takes 45 s and
half an hour to appear, so no transient bench had shown it.

**Fix.** The middle node is held on vss by a 36 fF MIM capacitor, and the
well on out is held at half the swing by MIM capacitors to out (2 x 3.85 um)
and to vss (2 x 2 um), whose difference is the well's own capacitance to the
substrate. Both junctions on out then see 121 to 123 mV and their offsets
cancel, and the junctions on inn see under 9 mV. The ``shift`` bench reads
1.1, 1.2 and 1.6 mV at ff_hot, tt and ss_cold, and the transient at ff_hot
3.6 mV. ``thd`` fits a straight line beside the harmonics and reads -63.8,
-67.4 and -63.5 dB. The lower corner at 70 C moved from 0.480 to 0.458 Hz at
ff_hot, and the extracted coupling from out to inn from 0.784 to 0.789 fF.

29. Distortion from wells held at half the swing
------------------------------------------------

**Failure.** The first fix held both wells at half the swing of out, with
capacitors to out and to vss on each. The shift met its 10 mV at every
corner, but ``thd`` at ff_hot read -55.7 dB, with HD2 at -57 dB.

**Cause.** The junction on inn then carries 120 mV of signal, and at 70 C
its current is far from linear. It put about 100 fA at 200 Hz into inn in
the pseudo-resistor alone, against 3 fA before.

**Fix.** The middle node is held instead of the well on inn (failure 28).
The junctions on inn see almost no signal, and the harmonic current of the
pair on out flows into the hold and out.

30. Plate on out beside the summing wires
-----------------------------------------

**Failure.** The first drawing of the well capacitors raised the extracted
coupling from out to inn from 0.784 fF to between 0.893 and 0.951 fF,
against the row's 1 fF.

**Cause.** Magic puts some 0.13 fF between the metal3 plate on out and the
summing trunk, the summing tap line of S6 and S6's own summing side, each
about 2 um away. A metal2 sheet under the plate did not change it.

**Fix.** The plate on out is drawn away from the trunk, with a metal3 screen
on vss toward S6 at the 1.2 um that the MIM rules allow. The coupling now
reads 0.789 fF.

31. Hold of the middle node through the substrate
-------------------------------------------------

**Failure.** The first hold of the middle node was an NMOS capacitor with
its channel on vss. LVS failed: its source and drain reached the core's vss
only through the substrate, which signoff counts as open.

**Fix.** The hold is a MIM capacitor on the vss plate of the well divider.
That plate reaches vss through a substrate tap, which LVS accepts for a
capacitor plate. The cell's vss pin is labelled for a metal tie from the
level above.
The core now ties that pin to its vss rail with a metal3 strap and a via2,
drawn as mirror images for the two instances.

32. Operating points of the offset bench after the core changed
---------------------------------------------------------------

**Failure.** With the tracking cascode bias and the mirrored layout, 13 of
the 90 mismatch samples of ``offset`` lost an operating point (5 at tt and
8 at ss_cold). gmin and source stepping failed, and the transient operating
point stopped with a time step too small, ending on a singular matrix at the
enable inverter of S1. The same first operating point converged for sample
2 at tt in a deck that took it alone, so the failures depend on the path
that Newton takes.

**Cause.** Not traced beyond this. In the failing samples Newton did not
converge from the previous mode's solution at the configuration's gmin of
1e-18 S, and ngspice's gmin and source stepping, which start afresh, failed
as well. The same step converged at 1e-12 S for every sample tried.

**Fix.** Each operating point of the bench is taken at 1e-12 S, then at
1e-15 S and at 1e-18 S, each from the solution before, and every node has a
1e15 Ohm shunt to ground (ngspice's rshunt), which gives the logic nodes a
path while the sources step. The steps alone left 6 of the 90 samples
failing, and the shunts alone were not tried. With both, all 90 samples
converge (``signoff sim signoff/comtap.toml offset`` at the three corners
with 30 samples), and the worst reading error is 1.094 uV at ff_hot. In
sample 1 at tt the shunts move both bus readings by 0.2 mV alike, their
difference by 2 nV and the open-loop offset by 19 nV.

In the CI run of commit ee16201 two more runs stopped in the same way:
``input`` at tt, at its operating point with elp 0.6 V above vdd, and
``restore_peak`` at ss_cold, at the rising edge of rst_n, which a 1 us edge
did not mend. Both decks now carry the same 1e15 Ohm shunts, and both run
at every corner.

33. Release after a supply dropout
----------------------------------

**Failure.** With the electrodes attached, the supply fell to 0 V in 10 us,
stayed off for 1 ms and returned in 100 us, and rst_n rose 250 us after the
return. out then left vmid +- 0.15 V 0.21 ms after the release, was
0.68 V above vmid 1.4 ms after it and still 0.64 V above it 4 ms after it.
This was at ff_hot on the extracted core of commit 441e80a, in a scratch
deck made from the ``restore`` bench's netlist, which is not committed. The
same deck at tt, 1.8 V and 70 C, with a 1e15 Ohm shunt on every node so that
the rst_n edge converges, left out 0.33 V above vmid 4 ms after the release
and still rising.

**Cause.** While the supply is off, the unpowered switches S1 to S4 draw
current from the electrodes, whose only path into the part is S1. At the
release in the ff_hot deck elp lay 15.3 mV below its source and eln 3.8 mV
above its own. The electrodes recover through their own 51 kOhm and 47 nF,
2.4 ms, so a release inside that time stores an input that is still
moving. The ``restore`` and ``powerup`` benches release from settled or
uncharged electrodes, so neither shows it.

**Fix.** No circuit change. The datasheet's section 3 and the README say that
after a dropout rst_n stays low until the electrodes have settled, several
of their time constants.

34. Tester readings of an unsettled part
----------------------------------------

**Failure.** The datasheet gave the order of the tester's readings but not
their timing or averaging. vmid settles through its filter after restore,
and in mode 11 out decays through the high-pass corner. A drift of vmid
between two readings enters the gain multiplied by 100 through S4, so read
too early the gain can lie outside the gain row while the procedure's 80 to
120 accepts it; that reading comes from an earlier scratch transient, which
is not committed and was not rerun on commit 441e80a. In modes 01 and 10,
``.noise`` at atb on 50 pF || 1 MOhm gives 58 to 61 uVrms from 0.1 Hz to
100 kHz at the three corners, in scratch decks on the extracted core of commit
441e80a made from the ``gain_bench`` bench's netlists, which are not
committed. The difference of two single wideband V10 readings then has about
83 uVrms, and about one good part in five fails the 100 uV repeat check.

**Cause.** The ``gain_bench`` bench starts from an operating point and reads
without noise, so it shows neither effect.

**Fix.** The datasheet's section 8 says that the readings start five time
constants of the mid-supply filter after rst_n rises, that V10 and V01 are
each averaged over at least 20 ms, and that the mode-11 readings are taken
1 ms after each mode change or step, as the bench takes them.

35. Lower corner at 70 C set by the bench's ties
------------------------------------------------

**Failure.** The ties of section 1 hold the wells and middle nodes of the
pseudo-resistors at inp and inn at DC, and at 70 C these nodes set the
pseudo-resistors' conductance. Without the ties the ac bench's operating
point converges with the wells 10 to 65 mV above inp, and inp and inn 80 to
92 mV below vmid. The corner at 70 C then reads 0.354, 0.277 and
0.229 Hz at ff_hot, tt and ss_cold, against the table's 0.458, 0.380 and
0.324 Hz with the ties. These come from scratch decks on the extracted
core of commit 441e80a, made from the ``ac`` bench's netlists without the
ties, which are not committed.

**Cause.** On the chip these nodes float. The ties are in the benches for
convergence below 50 C, and at 70 C they also move the operating point.

**Fix.** The benches keep the ties. The datasheet's section 4 says that the
table's corner at 70 C is taken with them, and that the floating chip's is
lower. The stretch row, at most 1 Hz, is met either way.
