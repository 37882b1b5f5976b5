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
the same time on every later pulse.

## 2. Results

The drawn core (`comtap_amp`: OTA, capacitor array, pseudo-resistors, S5
and S6) is simulated from its extracted netlist in every bench that holds
it, with capacitance extracted by Magic. The other blocks are schematics
with junction areas and estimated wire loads. The table below gives the
figures at tt (1.8 V, 27 C), each from
`signoff sim signoff/comtap.toml BENCH --corner tt` with the bench that the
last column names, as `make characterise` runs them. The source column says
whether a figure comes from the extracted core or from the schematic alone.
No figure comes from the model yet.

| Figure                                      | Value       | Specification   | Source                  | Bench         |
|---------------------------------------------|-------------|-----------------|-------------------------|---------------|
| Midband gain at 100 Hz, 5 pF load           | 39.92 dB    | 40 +- 0.5 dB    | extracted core          | `ac`          |
| Upper -3 dB corner, 5 pF load               | 12.40 kHz   | at least 5 kHz  | extracted core          | `ac`          |
| Lower -3 dB corner at 70 C                  | 0.398 Hz    | at most 1 Hz    | extracted core          | `ac`          |
| Input-referred noise, 1 Hz to 1 kHz         | 1.68 uVrms  | at most 6 uVrms | extracted core          | `noise`       |
| CMRR at 50 Hz, worst of 30 samples          | 90.3 dB     | at least 60 dB  | schematic               | `cmrr`        |
| Input-referred PSRR at 1 kHz                | 77.7 dB     | at least 60 dB  | extracted core          | `psrr`        |
| Offset reading error, worst of 30 samples   | 0.30 uV     | at most 500 uV  | extracted core          | `offset`      |
| Normal-mode power                           | 20.2 uW     | at most 40 uW   | extracted core          | `power`       |
| THD, 5 mVpp at 100 Hz                       | -66.4 dB    | at most -60 dB  | extracted core          | `thd`         |
| Whole-circuit gain, 40 Hz in a transient    | 39.92 dB    | 40 +- 0.5 dB    | extracted core          | `function`    |
| Rejection of 100 mVpp of 50 Hz mains        | 75.8 dB     | at least 60 dB  | extracted core          | `function`    |
| Gain read by the tester procedure           | 99.06       | 94.4 to 105.9   | extracted core          | `gain_bench`  |
| Core alone, midband gain                    | 39.92 dB    | 40 +- 0.5 dB    | extracted core          | `core` (core configuration) |
| Coupling from out to inn beyond Cf          | 0.784 fF    | below 1 fF      | extracted core          | `core` (core configuration) |
| Phase margin, normal-mode loop              | 90.2 deg    | at least 60 deg | schematic               | `stab_amp`    |
| Phase margin, offset-bench loop             | 85.4 deg    | at least 45 deg | schematic               | `stab_offset` |
| Phase margin, mid-supply buffer, 1 and 12 pF| 88.1 deg    | at least 60 deg | schematic               | `stab_ref`    |
| Phase margin, bus buffer on 50 pF, 1 MOhm   | 79.4 deg    | at least 60 deg | schematic               | `stab_bus`    |
| Bias start-up, 1 us and 1 ms ramps          | 7.8 us      | at most 100 us  | schematic               | `startup`     |
| Least stack margin above saturation         | 113.0 mV    | at least 100 mV | extracted core          | `headroom`    |
| The same at 1.62 V and 70 C                 | 114.9 mV    | at least 100 mV | extracted core          | `headroom`    |
| Recovery after a restore pulse              | 0 ms        | at most 0.5 ms  | extracted core          | `restore`     |
| Recovery after power-up                     | 0 ms        | at most 0.5 ms  | extracted core          | `powerup`     |
| Pseudo-resistor at 70 C                     | 1.80 TOhm   | at least 1 TOhm | schematic               | `pseudores`   |
| Mid-supply filter corner                    | 3.13 Hz     | 1 to 10 Hz      | schematic               | `midref`      |
| Out from vmid, release at a peak (missed)   | 443 mV      | at most 250 mV  | extracted core          | `restore_peak`|

The loop-gain benches break the loop inside the core, so they wire the
amplifier from its schematic cells, and CMRR is judged on the schematic as
the specification states. The limits of mains rejection, the tester's gain,
stack margin, recovery, the pseudo-resistor, the filter corner, the
coupling from out to inn and the release at a signal peak are the
project's own. The others are the specification's. The release at a signal
peak is not met: restore stores the input present when rst_n rises, and the
soft release that removes it is later work. The row stands in
`signoff/pending`.

The binding rows on the extracted core over the three sign-off corners are
given below, each from `signoff sim signoff/comtap.toml BENCH --corner C`.
The CI run of `signoff run signoff/comtap.toml` gave the same worst figures.

| Row            | tt          | ss_cold     | ff_hot      | Worst       | Specification   |
|----------------|-------------|-------------|-------------|-------------|-----------------|
| Midband gain   | 39.92 dB    | 39.91 dB    | 39.93 dB    | 39.91 dB    | 40 +- 0.5 dB    |
| Upper corner   | 12.40 kHz   | 10.62 kHz   | 14.59 kHz   | 10.62 kHz   | at least 5 kHz  |
| Noise          | 1.68 uVrms  | 1.69 uVrms  | 1.89 uVrms  | 1.89 uVrms  | at most 6 uVrms |
| PSRR at 1 kHz  | 77.7 dB     | 77.3 dB     | 77.0 dB     | 77.0 dB     | at least 60 dB  |
| Offset error   | 0.30 uV     | 0.30 uV     | 0.31 uV     | 0.31 uV     | at most 500 uV  |

Every figure at every corner, with the 30-sample mismatch runs, is in the
output of `signoff run signoff/comtap.toml`, and the drawn core's own checks
in that of `signoff run signoff/comtap_core.toml`. Rows not yet met and parts
not yet built are listed in `signoff/pending`. The corner crossings, run once
outside CI, are recorded in the document Corner crossings.

## 3. Layout

The core is drawn by `layout/comtap_amp.tcl` in Magic from the kit's device
generators, as the picture below shows. The capacitor array of 202 units lies
above the OTA in common centroid, with whole columns of each side placed
mirror-symmetrically about the centre column, the two feedback units at the
centre and a ring of dummy units on vss. Every top plate is on inp or inn.
The OTA's input pair is one interdigitated row of 56 fingers in two-finger
units with dummies at both ends, in a well of its own on the common source.
S5 and S6 and the two pseudo-resistors sit between array and OTA as mirrored
pairs. The core measures 313 x 341 um (0.107 mm2) and passes Magic's full
rules, the kit's KLayout deck and LVS, as `signoff run signoff/comtap_core.toml`
checks.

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
python3 doc/make_tables.py signoff/comtap.toml build/signoff/comtap "RUN" doc/characteristics.rst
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
