# comtap

comtap is a single-channel biopotential front end for ECG and EEG in SKY130,
designed at transistor level on the kit's 1.8 V devices. It gives 40 dB of
AC-coupled gain with an input-referred noise well under 6 uVrms, runs from
1.62 to 1.98 V and 0 to 70 C, and draws about 20 uW. Two static pins rebuild
the amplifier on chip into closed-loop benches for offset and gain, which a
production tester reads over one analog test bus.

## 1. Design

A capacitive-feedback amplifier is built around a PMOS-input folded-cascode
OTA. Both electrodes enter through 20 pF MIM capacitors, and 200 fF feedback
capacitors with pfet_01v8 pseudo-resistors set the high-pass corner. A
res_high_po divider, filtered below 10 Hz and buffered, gives the mid-supply
reference vmid, and a beta-multiplier biases every block. Transmission gates
S1 to S9 and a bus buffer form the test-access network.

```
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
```

In the passband `out = vmid + 100 (elp - eln)`. The modes are selected by
rst_n, tm1 and tm0 as the table below shows.

| rst_n | tm1 tm0 | Mode              | Bus reads |
|-------|---------|-------------------|-----------|
| 0     | any     | restore           | nothing   |
| 1     | 0 0     | normal            | nothing   |
| 1     | 0 1     | offset, output    | out       |
| 1     | 1 0     | offset, reference | vmid      |
| 1     | 1 1     | gain              | out       |

rst_n must stay low for at least 200 us after the supply is valid, and for
the same time on every later pulse; after a supply dropout with the
electrodes attached it must stay low until the electrodes have settled,
several time constants of their own impedance, because the unpowered
switches draw current from them while the supply is off (datasheet,
section 3).

## 2. Results

Every figure below comes from the CI run of commit 93f76a6, in which
`.ci/run` ran `signoff run` on `signoff/comtap.toml` and
`signoff/comtap_core.toml` whole on a fresh clone, at the three sign-off
corners and with the 30-sample mismatch runs. The drawn core (`comtap_amp`:
OTA, capacitor array, pseudo-resistors, S5 and S6) is simulated from its
Magic extraction in every bench that holds it, and the other blocks are
schematics with junction areas and estimated wire loads. signoff's own table
labels every row of `signoff/comtap.toml` "met on the schematic", because
that configuration is of kind models. The netlist that a bench simulated is
its run folder's `cells.spice`, which starts the block `comtap_amp` with
"extracted by Magic" in every bench marked "extracted core" below. The model
column gives the Verilog-A model that the `model` bench fits to the
extracted core, biased by the bias block's schematic, in the same run. The
datasheet (`doc/datasheet.rst`) gives min, typ and max of every row.

| Figure                                      | tt, transistors | tt, model   | Worst over corners     | Limit           | Source                  | Bench         |
|---------------------------------------------|-----------------|-------------|------------------------|-----------------|-------------------------|---------------|
| Midband gain at 100 Hz, 5 pF load           | 39.90 dB        | 39.90 dB    | 39.90 dB (ss_cold)     | 40 +- 0.5 dB    | extracted core          | `ac`          |
| Upper -3 dB corner, 5 pF load               | 12.42 kHz       | 12.44 kHz   | 10.64 kHz (ss_cold)    | at least 5 kHz  | extracted core          | `ac`          |
| Model upper corner against the core         | --              | 0.26 %      | 0.28 % (ff_hot)        | at most 10 %    | model and extracted core| `model`       |
| Model midband gain                          | --              | 39.90 dB    | 39.90 dB (ss_cold)     | 40 +- 0.5 dB    | model                   | `model`       |
| Lower -3 dB corner at 70 C                  | 0.380 Hz        | 0.421 Hz (ff_hot) | 0.458 Hz (ff_hot) | at most 1 Hz    | extracted core          | `ac`          |
| Input-referred noise, 1 Hz to 1 kHz         | 1.67 uVrms      | 1.63 uVrms  | 1.87 uVrms (ff_hot)    | at most 6 uVrms | extracted core          | `noise`       |
| CMRR at 50 Hz, worst of 30 samples          | --              | --          | 90.4 dB (tt)           | at least 60 dB  | schematic               | `cmrr`        |
| CMRR at 50 Hz, worst of 30 samples          | --              | --          | 88.8 dB (tt)           | at least 85 dB  | extracted core          | `cmrr_layout` |
| Input-referred PSRR at 1 kHz                | 78.6 dB         | --          | 77.9 dB (ff_hot)       | at least 60 dB  | extracted core          | `psrr`        |
| Offset reading error, 30 samples a corner   | 0.21 uV         | --          | 1.09 uV (ff_hot)       | at most 500 uV  | extracted core          | `offset`      |
| Normal-mode power                           | 20.2 uW         | --          | tt only                | at most 40 uW   | extracted core          | `power`       |
| THD, 5 mVpp at 100 Hz                       | -71.0 dB        | --          | -67.6 dB (ff_hot)      | at most -60 dB  | extracted core          | `thd`         |
| Settled shift of out, 5 mVpp at 100 Hz      | 1.01 mV         | --          | 1.81 mV (ss_cold)      | at most 10 mV   | extracted core          | `shift`       |
| Whole-circuit gain, 40 Hz in a transient    | 39.90 dB        | --          | 39.90 dB (ss_cold)     | 40 +- 0.5 dB    | extracted core          | `function`    |
| Rejection of 100 mVpp of 50 Hz mains        | 100.6 dB        | --          | 89.6 dB (ff_hot)       | at least 60 dB  | extracted core          | `function`    |
| Gain read by the tester procedure           | 98.91           | 98.90       | 95.14 (ss_cold sample 16) | 94.4 to 105.9 | extracted core          | `gain_bench`  |
| Phase margin, normal-mode loop              | 90.2 deg        | --          | 90.1 deg (ss_cold)     | at least 60 deg | schematic               | `stab_amp`    |
| Phase margin, offset-bench loop             | 84.6 deg        | --          | 82.1 deg (ff_hot)      | at least 45 deg | schematic               | `stab_offset` |
| Phase margin, mid-supply buffer             | 88.1 deg        | --          | 84.7 deg (ff_hot)      | at least 60 deg | schematic               | `stab_ref`    |
| Phase margin, bus buffer on 50 pF, 1 MOhm   | 79.4 deg        | --          | 74.1 deg (ff_hot)      | at least 60 deg | schematic               | `stab_bus`    |
| Bias start-up, 1 us and 1 ms ramps          | 7.8 us          | --          | 11.0 us (ss_cold)      | at most 100 us  | schematic               | `startup`     |
| Bias currents after each ramp, from running | 1.0e-6 %        | --          | 1.0e-6 % (ff_hot)      | at most 10 %    | schematic               | `startup`     |
| Least stack margin above saturation         | 112.9 mV        | --          | 106.5 mV (ff_hot, 1.62 V) | at least 100 mV | extracted core      | `headroom`    |
| Recovery after a restore pulse or power-up  | 0 ms            | --          | 0 ms                   | at most 0.5 ms  | extracted core          | `restore`, `powerup` |
| Pseudo-resistor at 70 C                     | --              | --          | 1.70 TOhm (ff_hot)     | at least 1 TOhm | schematic               | `pseudores`   |
| Mid-supply filter corner                    | 3.13 Hz         | --          | 2.24 to 5.19 Hz        | 1 to 10 Hz      | schematic               | `midref`      |
| Decoder bench and reset test failures       | 0 and 0         | --          | no corner              | 0               | RTL in Icarus           | `logic`       |
| Decoder setup and hold slack, routed        | 6.66, 0.70 ns   | --          | slow and fast          | at least 0 ns   | routed decoder          | `flow`        |
| Decoder routing and antenna violations      | 0               | --          | no corner              | 0               | routed decoder          | `flow`        |
| Out from vmid, release at a peak (missed)   | 458 mV          | --          | 458 mV (tt)            | at most 250 mV  | extracted core          | `restore_peak`|

The model's gain in the tester row is its midband gain in linear terms. Its
noise is that of the core alone, which leaves out S1 and the reference, so
it lies below the front end's figure. The shift of out is computed by its
bench from the 100 Hz amplitude across each junction of the pseudo-resistors,
not read from a transient (datasheet, section 6). The start-up rows measure
the bias against its running value from an operating point with a nodeset
in the running state.

The core configuration, `signoff run signoff/comtap_core.toml` in the same CI
run, gave the core's own gain of 39.89 to 39.91 dB, 0.652 fF of extracted
coupling from out to inn beyond the feedback unit's plates (at most 1 fF),
0.297 fF from out to inp, and a signed sum of inp's less inn's extracted
capacitance over the nets without common mode of 0.080 fF (within
+-0.25 fF), with zero DRC errors and an LVS match. The datasheet's layout
section lists each net.

The loop-gain benches break the loop inside the core, so they wire the
amplifier from its schematic cells, and the locked CMRR row is judged on the
schematic as the specification states. The project's row `cmrr_layout`
holds the extracted core to at least 85 dB over the same 30 samples. The
limits of mains rejection, the tester's gain, stack margin, recovery, the
shift of out, THD at every corner, the model's gain, the start-up currents,
the pseudo-resistor, the filter corner, the coupling from out to inn, the
balance of inp and inn, CMRR of the extracted core and the release at a
signal peak are the project's own. The others are the specification's. The
release at a signal peak is not met: restore stores the input present when
rst_n rises, and the soft release that removes it is later work. That row
stands in `signoff/pending`. The CI run planted the three circuit faults,
the logic fault and the layout fault of `tests/faults` in copies of the
project, and signoff caught each of them. Under `feedback_unit_count` the
fitted model's gain falls to 33.9 dB (`signoff sim` of the model bench at tt
with the fault applied, on the sources of commit 59b3145).

## 3. Layout

The core is drawn by `layout/comtap_amp.tcl` in Magic from the kit's device
generators, as the picture below shows. The capacitor array of 202 units lies
above the OTA in common centroid, with whole columns of each side placed
mirror-symmetrically about the centre line and a ring of dummy units on vss.
The two feedback units sit in the lowest row of the two centre columns,
positive on the left and negative on the right, under dummies. Every top
plate is on inp or inn. The OTA's input pair is one interdigitated row of 56
fingers in two-finger units with dummies at both ends, in a well of its own
on the common source. The summing buses under the array and the pair's gate
buses change places at the centre line, so that each half of the core is
the mirror image of the other with inp and inn exchanged. S5 and S6 and the
two pseudo-resistors, each with its MIM holds tied to vss in metal, sit
between array and OTA as mirrored pairs. The core measures 326 x 341 um
(0.111 mm2) and passes Magic's full rules, the kit's KLayout deck and LVS in
`signoff run signoff/comtap_core.toml` (CI run of commit 93f76a6).

![Drawn core](doc/comtap_amp_layout.png)

## 4. Use

The project needs `signoff`, the sign-off command of this machine. Only a
verdict of SIGNOFF PASS is signed off. It also needs ngspice, Magic with the
kit under `$PDK_ROOT`, OpenVAF, Icarus Verilog, Yosys and OpenROAD with its
stock flow under `$FLOW_HOME`, KLayout's Python for the layout picture, GNU
make and Python 3. The Makefile installs numpy, scipy, matplotlib and
pytest.

Two commands do all the set-up on a fresh machine:

| Command             | What it does                                                        |
|---------------------|---------------------------------------------------------------------|
| `make characterise` | every bench at the typical corner, each followed by its table of rows |
| `make test`         | the pytest cases of the tester procedure, model fit, decoder tools and tables |

`make characterise` draws the core, runs every bench and then exits non-zero
if any row was missed at tt, as `restore_signal_peak` is now. The other
targets are listed below.

| Command             | What it does                                                        |
|---------------------|---------------------------------------------------------------------|
| `make layout`       | draws the core into build/layout (Magic's cells and a GDS)          |
| `make logic`        | the decoder's Icarus bench, its OpenROAD flow and its SPICE netlist |
| `make model`        | compiles the Verilog-A model with OpenVAF                           |
| `make model-record` | fits the model at tt and runs a 10 s ECG-like record on it          |
| `make signoff`      | every configuration in signoff/ at every corner, as CI does         |
| `make crossings`    | the shortest bench of each block at the four corner crossings       |
| `make unit-plate`   | the plate capacitance inside one MIM unit, a constant of the core bench |
| `make plots`        | the layout picture and the datasheet's curves in doc/               |

The tester procedure reads a file of bus readings and prints the offset and
the gain:

```
python3 tester/comtap_tester.py tests/cases/tester_bus_offset_3mv.txt
```

The datasheet's tables are generated from a sign-off run:

```
python3 doc/make_tables.py signoff/comtap.toml build/signoff/comtap "the run's name" doc/characteristics.rst
```

## 5. Repository

| Folder    | Contents                                                 |
|-----------|----------------------------------------------------------|
| spice/    | one subcircuit per file, the capacitor-array generator and the decoder netlist generator |
| layout/   | Magic Tcl scripts of the drawn core, one per block       |
| benches/  | ngspice decks, one per bench, and their post-processing  |
| rtl/, tb/ | the decoder in SystemVerilog and its Icarus bench        |
| flow/     | the decoder's OpenROAD configuration, constraints and flow script |
| model/    | the Verilog-A model, its fit and the long record         |
| tester/   | the tester procedure                                     |
| tests/    | pytest cases, their inputs in tests/cases, fault patches in tests/faults |
| signoff/  | configurations, the locked limits and the pending list   |
| crossings/| the configuration of the corner crossings, kept out of CI |
| doc/      | datasheet, design review, design-failure notes, corner crossings, plots |
