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

The figures were made by ``make crossings`` on commit 8351b55, in which
the NMOS cascodes of the OTA are biased from a replica sink (section 5) and
``startup`` reads the bias against its running value (Design failures,
section 27). For each corner and bench in turn it runs::

   signoff sim crossings/comtap_crossings.toml BENCH --corner CORNER \
       --samples 0 -j 1 --out build/crossings/CORNER/BENCH

The 53 bench runs took 389 s, one ngspice run at a time. A missed row is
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

================================  ===========  ============  ==========  ==========  ==============  ===============  ==========
Row                               Bench        Limit         ss_hot_low  ff_hot_low  ss_passive_low  ff_passive_high  Status
================================  ===========  ============  ==========  ==========  ==============  ===============  ==========
gain (dB)                         ac           39.5 to 40.5  39.91       39.91       39.91           39.94            met
bandwidth (kHz)                   ac           at least 5    12.75       12.33       13.69           11.33            met
highpass_hot (Hz), 70 C           ac           at most 1     0.385       0.422       0.436           0.378            met (stretch)
noise (uVrms)                     noise        at most 6     1.89                                                     met
psrr (dB)                         psrr         at least 60   76.1        76.9        75.6            78.8             met
headroom (mV)                     headroom     at least 100  117.9       110.8       106.6           102.3            met
headroom_hot_low_supply (mV)      headroom     at least 100  117.9       110.8       113.7           104.8            met
pseudoresistor_hot (TOhm), 70 C   pseudores    at least 1.0  1.859       1.703       1.859           1.703            met
switch_resistance (kOhm)          tgate        at most 20    7.33        2.94        11.14           2.17             met
decoder (errors)                  tgate        0             0           0           0               0                met
startup (us)                      startup      at most 100   11.4        9.55        10.1            6.74             met
startup_current (%)               startup      at most 10    4.9e-7      3.0e-7      2.7e-7          2.0e-7           met
startup_idle (nA)                 startup      at most 50    4.47        7.03        1.90            27.7             met
reference_filter (Hz)             midref       1 to 10       3.56        4.06        3.69            3.34             met
stability_reference (deg)         stab_ref     at least 60   87.4        89.2        81.2            94.6             met
stability_bus_buffer (deg)        stab_bus     at least 60   78.3        78.1        74.2            83.6             met
bus_leakage (nA)                  stab_bus     at most 1     0.020       0.042       0.0002          0.045            met
stability_amplifier (deg)         stab_amp     at least 60   90.3        90.2        90.3            90.1             met
stability_offset_bench (deg)      stab_offset  at least 45   87.5        83.6        89.5            83.6             met
bias_running (uA), every bench    all          at least 5    12.25       12.39       12.07           11.50            met
================================  ===========  ============  ==========  ==========  ==============  ===============  ==========

The two nominal figures below have no row at the crossings. Their limits
apply to the worst of the 30 mismatch samples, which were not run here.
The cmrr bench wires the core from its schematic cells, so its figures
moved with the new cascode bias of the OTA, by 1.0 to 1.2 dB up at three
crossings and by 0.2 dB at ff_passive_high.

=============  ======  ==========  ==========  ==============  ===============
Figure         Bench   ss_hot_low  ff_hot_low  ss_passive_low  ff_passive_high
=============  ======  ==========  ==========  ==============  ===============
cmrr_db (dB)   cmrr    106.8       98.9        111.5           99.7
error_uv (uV)  offset  0.019       0.508       0.004           0.636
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
222 kOhm. The same row then read 110.7 and 102.3 mV there. The case is kept
in CI as the row ``headroom_hot_low_supply``, which reads the stack margin
at 1.62 V and 70 C on every sign-off process corner.

5. Low resistors at 70 C
------------------------

``headroom_hot_low_supply`` read at ss_passive_low moves that crossing to
70 C, so ss transistors meet low resistors and capacitors at 1.62 V. The
run on commit db487f9 left the p-side NMOS cascode xcnp there 75.3 mV above
saturation on the extracted core, against the project's 100 mV, while the
top sink devices kept 246 mV. The cascode bias was a stack of five
diode-connected 10 um pieces, whose drop rises with the slow NMOS threshold
while the sinks' own stack voltage does not. The drawn resistors also put
the drain of xcnp 38 mV lower than the schematic does.

The bias of the NMOS cascodes is now a replica of one sink (three devices
at vbn on their own 22 pieces of the resistor unit) under a diode-connected
replica of the cascode (Design failures, section 18), so the folding nodes
follow the sinks' stack voltage. The stack margins at this point, on the
extracted core and with the inputs at rest or at the common-mode peak,
whichever is less, are listed below. The left column comes from
``signoff sim crossings/comtap_crossings.toml headroom --corner
ss_passive_low --at temp=70`` on commit 60d660b, whose circuit is that of
db487f9, and the right one from the run of section 2.

=====================  ==============  ==============
Stack                  commit 60d660b  commit 8351b55
=====================  ==============  ==============
xskp1, xskn1 (mV)      246.3, 247.0    162.9, 163.3
xcnp, xcnn (mV)        75.3, 111.7     160.8, 196.2
xcpp, xcpn (mV)        291.1, 345.7    291.2, 346.4
xmpp, xmpn (mV)        114.0, 115.6    113.7, 115.3
=====================  ==============  ==============

The least margin there is now that of the PMOS mirror device xmpp, which
the change leaves as it was. The row ``headroom_hot_low_supply`` of
``signoff/comtap.toml`` cannot name this point as one of its corners. A
row's ``corners`` may list only the corners of its configuration (signoff
answers "there is no corner ss_passive_low; there are tt, ss_cold, ff_hot"),
and ``at`` sets only temperature, supply and parameters of the deck, not
the resistor corner. A ``[[corner]]`` in the project's configuration would
add the point to every row, so the point stays with the crossings, where
``make crossings`` reads it through the same row.

6. Not run at the crossings
---------------------------

The mismatch rows of the benches that ran (``cmrr``, ``bias_running_cmrr``,
``offset_readout``, ``bias_running_offset`` and
``reference_filter_mismatch``) were left out by ``--samples 0``. The
transient benches ``gain_bench``, ``restore``, ``restore_peak``,
``powerup``, ``power``, ``thd`` and ``function``, and the core bench
``core``, were not run.
