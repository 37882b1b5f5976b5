.. ===========================================================================
.. crossings.rst    corner crossings of the comtap front end
.. ===========================================================================

Corner crossings
================

The sign-off corners move process, supply, temperature and passives
together, from tt to ss_cold and ff_hot. The specification's ranges of 1.62
to 1.98 V and 0 to 70 C also allow corners where these pull against each
other. The shortest bench of each block runs once at four such crossings,
outside CI. The figures below simulate the drawn core from its extracted
netlist and the other blocks from their schematics, except the loop-gain
benches and ``cmrr``, which wire the core from its schematic cells.

1. Corners
----------

The crossings are held in ``crossings/comtap_crossings.toml``. It includes
the sign-off configuration whole and adds only the four corners below, so
the benches, cells, simulator options and rows are those of sign-off. It is
kept out of ``signoff/`` because CI runs every configuration there.

===============  =======  ======  ===========  =====================  ===============================
Corner           Process  Supply  Temperature  Resistors, capacitors  Crossing
===============  =======  ======  ===========  =====================  ===============================
ss_hot_low       ss       1.62 V  70 C         typical                slow and hot at low supply
ff_hot_low       ff       1.62 V  70 C         typical                fast and hot at low supply
ss_passive_low   ss       1.62 V  0 C          low                    slow transistors, fast passives
ff_passive_high  ff       1.98 V  70 C         high                   fast transistors, slow passives
===============  =======  ======  ===========  =====================  ===============================

2. Benches and command
----------------------

The benches chosen for each block are listed below.

====================  =============================  =================
Block                 Bench                          Crossings
====================  =============================  =================
Amplifier             ``ac``, ``psrr``               all four
Amplifier             ``noise``                      ss_hot_low
Every stack           ``headroom``                   all four
Pseudo-resistor       ``pseudores``                  all four
Switches and decoder  ``tgate``                      all four
Bias                  ``startup``                    all four
Mid-supply reference  ``midref``, ``stab_ref``       all four
Bus buffer            ``stab_bus``                   all four
Loop stability        ``stab_amp``, ``stab_offset``  all four
Test mode, no row     ``offset``, ``cmrr``           all four, nominal
====================  =============================  =================

The figures were made by ``make crossings`` on commit db487f9, with the
decoder netlist of standard cells from the OpenROAD flow. The first run, on
commit 4f0d337 with the hand-drawn decoder, gave the same figures to the
digits shown except where noted below. For
each corner and bench in turn it runs::

   signoff sim crossings/comtap_crossings.toml BENCH --corner CORNER \
       --samples 0 -j 1 --out build/crossings/CORNER/BENCH

The 53 bench runs took 708 s, one ngspice run at a time. A missed row is
listed at the end of the output and does not fail the target, but a run that
gives no figure does. ``--samples 0`` leaves out every row over the 30-sample
mismatch run, so ``offset`` and ``cmrr`` give their nominal figures with no
row to judge them. Rows that set their own temperature or supply
(``highpass_hot``, ``pseudoresistor_hot`` and ``headroom_hot_low_supply``)
are read at that temperature or supply on each crossing's process and
passives.

3. Results
----------

The table below gives the worst value of each row at each crossing. The
rows of gain, noise, bandwidth, PSRR, high-pass corner, stability and
start-up time carry the specification's limits, and the others the
project's.

================================  ===========  ============  ==========  ==========  ==============  ===============  ==================
Row                               Bench        Limit         ss_hot_low  ff_hot_low  ss_passive_low  ff_passive_high  Status
================================  ===========  ============  ==========  ==========  ==============  ===============  ==================
gain (dB)                         ac           39.5 to 40.5  39.88       39.91       39.90           39.93            met
bandwidth (kHz)                   ac           at least 5    12.76       12.32       13.67           11.33            met
highpass_hot (Hz), 70 C           ac           at most 1     0.384       0.422       0.433           0.375            met (stretch)
noise (uVrms)                     noise        at most 6     1.89                                                     met
psrr (dB)                         psrr         at least 60   74.2        76.8        74.7            78.8             met
headroom (mV)                     headroom     at least 100  118.1       110.7       106.8           102.3            met
headroom_hot_low_supply (mV)      headroom     at least 100  118.1       110.7       75.3            104.7            missed (section 5)
pseudoresistor_hot (TOhm), 70 C   pseudores    at least 1.0  1.859       1.703       1.859           1.703            met
switch_resistance (kOhm)          tgate        at most 20    7.33        2.94        11.14           2.17             met
decoder (errors)                  tgate        0             0           0           0               0                met
startup (us)                      startup      at most 100   11.5        9.56        10.2            6.92             met
startup_idle (nA)                 startup      at most 50    4.47        7.03        1.90            27.7             met
reference_filter (Hz)             midref       1 to 10       3.56        4.06        3.69            3.34             met
stability_reference (deg)         stab_ref     at least 60   87.4        89.2        81.2            94.6             met
stability_bus_buffer (deg)        stab_bus     at least 60   78.3        78.1        74.2            83.6             met
bus_leakage (nA)                  stab_bus     at most 1     0.020       0.042       0.0002          0.045            met
stability_amplifier (deg)         stab_amp     at least 60   90.4        90.3        90.4            90.1             met
stability_offset_bench (deg)      stab_offset  at least 45   88.4        84.4        90.7            83.8             met
bias_running (uA), every bench    all          at least 5    12.26       12.40       12.08           11.50            met
================================  ===========  ============  ==========  ==========  ==============  ===============  ==================

The two nominal figures below have no row at the crossings. Their limits
apply to the worst of the 30 mismatch samples, which were not run here.
The offset bench now takes the open-loop offset in normal mode rather than
mode 11 (Design failures, section 24), which moves its reading error at the
hot crossings from about 0.01 uV to about 0.6 uV, still far below the
specification's 500 uV. The supply current at ff_passive_high and ff_hot_low
and CMRR at ff_hot_low moved in the last digit with the new decoder.

=============  ======  ==========  ==========  ==============  ===============
Figure         Bench   ss_hot_low  ff_hot_low  ss_passive_low  ff_passive_high
=============  ======  ==========  ==========  ==============  ===============
cmrr_db (dB)   cmrr    105.6       97.8        110.5           99.5
error_uv (uV)  offset  0.022       0.508       0.008           0.611
=============  ======  ==========  ==========  ==============  ===============

4. Stack margin found at the first run
--------------------------------------

The first run of the crossings, on the schematic before the core was drawn,
met every row but ``headroom``. The top devices of the folding sinks kept
only 93.5 mV above saturation at ff_hot_low and 79.2 mV at ff_passive_high,
because the folding nodes follow the NMOS cascode bias, which falls with the
fast threshold at 70 C and with the bias current when resistors are high.
The OTA was mended as Design failures, sections 14 and 15, describe: the
cascode bias gained a fifth 10 um piece, the sink resistors were drawn from
the replica's unit, and the cascode self-bias resistor went from 255 to
222 kOhm. The same row now reads 110.7 and 102.3 mV there. The case is kept
in CI as the row ``headroom_hot_low_supply``, which reads the stack margin
at 1.62 V and 70 C on every sign-off process corner.

5. Open case: low resistors at 70 C
-----------------------------------

``headroom_hot_low_supply`` read at ss_passive_low moves that crossing to
70 C. ss transistors with low resistors and capacitors at 1.62 V and 70 C
leave the p-side NMOS cascode xcnp 75.3 mV above saturation, and xcnn
111.7 mV, against the project's 100 mV. The same corner at 0 C keeps xcnp at
166.7 mV. The run logs give the stack margins only, and the node voltages
behind them were not traced. The margins show the conflict: xcnp gains what
the top sink devices lose when the cascode bias is lowered, and those keep
126 mV at ff_passive_high, so a shift of the bias alone would leave both
near 100 mV (201 mV to share, if each millivolt moves both alike). The case
stands in ``signoff/pending`` until the cascode bias tracks the sinks' own
saturation voltage.

A second look traced the node voltages at that case. On the schematic xcnp
keeps 101.1 mV, and on the extracted core 75.3 mV. In the extraction the
mirror gates (x) sit 19 mV lower and the drop across the self-bias resistor
xrs is 157 mV instead of 138 mV, so vbpc, the drain of xcnp, lies 38 mV
lower. The drawn resistors are res_high_po_0p35 pieces, which read 4 to 5 %
above the single schematic devices of the same total length at low and high
resistor corners, and the folded-branch current is some 8 % higher. A
smaller xrs cannot mend it alone, because it takes from the mirror device
xmpp what it gives to xcnp: xmpp keeps 114.0 mV there, so the two share
191 mV against the 200 mV needed. The top sink devices keep 247 mV at the
same case, so the cascode bias itself (five 10 um pieces whose overdrive
rises at the slow corner) is what must change, in the drawn core. The
commands were
``signoff sim crossings/comtap_crossings.toml headroom --corner
ss_passive_low --at temp=70``, with and without ``--schematic``.

6. Not run at the crossings
---------------------------

The mismatch rows of the benches that ran (``cmrr``, ``bias_running_cmrr``,
``offset_readout``, ``bias_running_offset`` and
``reference_filter_mismatch``) were left out by ``--samples 0``. The
transient benches ``gain_bench``, ``restore``, ``restore_peak``,
``powerup``, ``power``, ``thd`` and ``function``, and the core bench
``core``, were not run.
