# swegm

## 1 Design

swegm is a microwatt bottom-plate sample-and-hold on SKY130, built as the output stage of a slow, low-power sensor DAC. The devices are sized in Python from the design equations and from gm/ID tables of the kit's own models, the layout is drawn by Python-written Magic Tcl, and every figure is judged after extraction over corners and mismatch. The first cell to be signed off is the folded-cascode OTA `sh_ota`.

## 2 Set-up

The project is built and checked with the two commands below, run from the root of the repository with `PDK_ROOT` set to the folder that holds `sky130A`.

| Command | Action |
|---|---|
| `make` | builds every netlist and layout and runs sign-off |
| `make test` | builds the gm/ID tables and runs the tests, which CI runs through `.ci/run` |

The first run of either command creates a Python environment in `build/venv` from `requirements.txt`. Everything that is built is placed under `build/` and is never committed. The targets below are used while sizing.

| Command | Action |
|---|---|
| `make tables` | builds the gm/ID tables that are missing or out of date into `build/tables` (`python -m swegm tables`) |
| `make charts` | draws the gm/ID charts at tt as SVG into `build/charts` |
| `make bench-tables` | rebuilds every table and prints the build time, the lookup time, the finger-width spread and the lookup error against ngspice |
| `make size` | takes sh_ota as drawn (`design/sh_ota/drawn.toml`) and sizes one bank around it into `design/sample_hold/sizes.toml` (`python -m swegm size --ota design/sh_ota/drawn.toml`) |
| `make views` | writes the netlist of sh_ota and the loop bench from `sizes.toml` into `build/views`, and `python -m swegm views --root .` renews the committed copies |

## 3 Tools

The project needs the tools below on `PATH`. The versions are those the project is run with.

| Tool | Version | Use |
|---|---|---|
| ngspice | 45 | schematic load check and testbenches |
| Magic | 8.3.629 | layout from generated Tcl, extraction |
| Netgen | 1.5.321 | LVS |
| KLayout | 0.30.8 | GDS checks, and the guard-ring check through its Python module from `requirements.txt` |
| Matplotlib | 3.11.2 | gm/ID charts, installed from `requirements.txt` |
| Python | 3.11 | layout writer, checks and tests |
| `signoff` | installed on the machine | sign-off of the configurations in `signoff/` |

`signoff` is the machine's sign-off command and is not part of the project. A run is signed off only when its last line is SIGNOFF PASS. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending`, which holds the open items of the project one row each. A row of the form `tests:ID`, where ID is a pytest node id, marks that test as expected to fail by its assertion, and the test run fails when a listed test passes or stops on any other error.

## 4 Project layout

The repository is organised in the folders below.

| Folder | Contents |
|---|---|
| `swegm` | Python package with the gm/ID tables, the design equations, the sizer, the views written from the sizes, the layout writer, measurements and simulation runs |
| `design` | the netlist of each cell (that of sh_ota written from the sizes), the drawn sizes of sh_ota and the sizes of the sample-and-hold (xschem views are planned) |
| `verilog` | the phase sequencer `sh_phases` and its Icarus testbench (planned) |
| `benches` | sign-off testbenches, of which `loop.spice` is written from the sizes |
| `signoff` | sign-off configurations, locked limits and the pending list |
| `tests` | pytest suite, with own inputs in `tests/cases` (outside files in `tests/fixtures` and fault patches in `tests/faults` are planned) |
| `doc` | design review, the check of the sizer against ngspice, the bias study, and later the datasheet and other short reports that name their runs |
| `.ci` | the CI job `run` |

## 5 Measured figures

The figures below are those of the OTA `sh_ota` after extraction (parasitics R and C), from `signoff run signoff/sample_hold.toml` run on 2026-12-25 on 8 cores. The phase margin row is read from the loop bench of the same run, which breaks the hold loop at inn by Tian's injection with the bank as sized in `design/sample_hold/sizes.toml` (CH of 3 pF, 0.3 pF on x, 0.2 pF on a, S3 and S4 of kit devices) and the 1.2 pF load, at vout 0.4, 0.9 and 1.4 V. The sign-off run ended in SIGNOFF OPEN, because the sample-and-hold around the OTA is not drawn yet and the items in `signoff/pending` are open.

| Figure | Value | Where | Limit |
|---|---|---|---|
| DC gain, worst of vout 0.4, 0.9 and 1.4 V | 63.3 dB | slow_hot, vout 1.4 V | at least 60 dB, met at the five corners, failing at vout 1.4 V at 1.71 V and 85 C with fast transistors and low resistors |
| Input offset, mean - 3 sigma and mean + 3 sigma, 40 samples | -0.91 mV, +0.84 mV | tt | within 0.83 mV, missed |
| Input offset, mean - 3 sigma and mean + 3 sigma, 300 samples | -0.94 mV, +0.89 mV | tt | within 0.83 mV, missed |
| Tail current 20 us after a supply ramp from 0 V | 1.15 uA | slow_hot, 100 us ramp | at least 0.8 uA, met |
| Supply current of the OTA and its bias | 5.13 uA (tt), 7.02 uA | fast_cold | none on the OTA alone |
| Phase margin of the hold loop, worst of vout 0.4, 0.9 and 1.4 V | 45.2 degrees at 372 kHz (tt), 43.9 degrees at 299 kHz | fast_hot, vout 1.4 V | at least 60 degrees, missed |
| Bounding box | 94.4 um x 222.6 um, 21018 um2 | | none on the OTA alone |

The offset row is missed. The signal path of sh_ota, which sets the offset, was drawn with a sigma of 0.289 mV at tt in the sizer, so 3 sigma lies near 0.87 mV, and its 40 fixed-seed samples met the row earlier only by their draw. The wide bias put other devices into the extracted netlist, which changed the samples, and the 40-sample sigma moved from 0.241 mV to 0.292 mV. A run of 300 samples (`signoff sim signoff/sample_hold.toml ota --corner tt --samples 300`, 2026-12-25) gives a sigma of 0.305 mV, against 0.289 mV for the same signal path with the constant-gm bias. The report Bias of sh_ota over the corners (section 9) shows that no change of the bias alone brings the sigma below 0.27 mV without starving the folding sources, so the row is listed as out of reach until sh_ota is re-sized. The missed and unmet figures are listed in `signoff/pending` with their reasons, and the Design review of the sample-and-hold (in `doc`) gives the review of the plan and the status of each finding.

## 6 gm/ID tables

The sizer reads gm/ID tables of sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8, which `make tables` builds by ngspice DC sweeps of the kit's combined models. There is one table per device, process corner and temperature (tt at 27 C, and ss, ff, sf and fs at -40, 27 and 85 C), 26 in all, stored in numpy's binary format. Each table records the kit, device, corner, temperature, finger width, grid, the path and modification time of every model file and a digest of the code and templates that built it. A lookup refuses a table whose record differs from the request, and `make tables` rebuilds it. The Pelgrom and passives records below carry the same digest of their own builders.

The grid is given in the table below. PMOS values are stored with positive voltages and currents.

| Axis | Values |
|---|---|
| L | 46 lengths from 0.15 to 20 um, denser below 1 um, with each of the kit's bin edges (0.18, 0.25, 0.5, 1, 2, 4 and 8 um) and a length 10 pm below it |
| VGS | 0 to 1.8 V in 25 mV steps |
| VDS | 0.05 to 1.8 V in 50 mV steps |
| VSB | 0, 0.2, 0.4, 0.6, 0.9, 1.2 and 1.5 V |

Each point holds ID, gm, gds, gmb, VTH and the capacitances Cgg, Cgs, Cgd, Cdd and Css of one 10 um finger (nf = 1), in the kit's widest width bin, with 0.29 um of contacted diffusion on each side. The capacitances include overlap and, for Cdd and Css, the junction, so Cgg equals the gate capacitance of an AC analysis. Lookups interpolate with scipy's pchip, in log L within the kit's length bin of the requested length, with ID, gm and gds as logarithms. A point outside the grid, or a ratio that is not reached at that L, VDS and VSB, raises an error.

The tables hold the model's own gm and capacitances, as ngspice reports them for the device. The kit's source and drain resistance lowers the gm seen at the terminals, which a small-signal AC analysis reads. For one 10 um finger at tt and VDS = 0.9 V, the terminal gm at L = 0.15 um is 0.7% below the model's at gm/ID = 15 and 3 to 4% below at gm/ID from 1 to 3 in nfet_01v8, and up to 7% below at gm/ID = 1.3 in pfet_01v8. At gm/ID of 15 or more, or at L of 0.5 um and more in moderate inversion, the two differ by less than 1% (single-device AC analyses at 1 Hz, 2026-12-25). The operating testbench of sh_ota reads the pair's gm both ways, and at L = 5 um they agree within 0.01% (tests/test_compare_ota.py, 2026-12-25).

The kit bins its models by finger width, so ID/W depends on the finger. At L = 1 um and VDS = 0.9 V at tt, a 1 um finger carries 11 to 18% less current per width than the 10 um finger of the tables in nfet_01v8, and 44 to 310% more in pfet_01v8, from gm/ID of 6 to 20 (`make bench-tables`, 2026-12-25). A device with narrower fingers must be looked up with this in mind.

The kit's models jump at the edges of their length bins, where ngspice changes bin at the edge itself. From 10 pm below an edge to the edge, ID changes by up to 48% at 0.18 um (nfet_01v8, ff, 85 C) and 25% at 0.25 um (pfet_01v8, ss, -40 C), and gds by up to 54%, at the ss and ff corners. At the other edges ID changes by at most 1.3% and gds by at most 5.4%, and at tt, sf and fs every change stays below 0.15% (ngspice operating points at gm/ID of 8, 15 and 22, VDS = 0.9 V, 2026-12-25). A lookup therefore never interpolates across an edge, and a length in the last 10 pm below an edge takes the value of the lower bin's last grid length. Interpolated across the edge, nfet_01v8 at ss and -40 C read 43% too much ID at L = 0.17998 um and pfet_01v8 at ff and 85 C 23% at L = 0.249975 um. Both now agree with ngspice within 0.01% (tests/test_tables.py, 2026-12-25).

Between grid lengths, the kit's bins bend the curves, so lookups are less exact there than along the other axes. Against ngspice operating points at the 200 random points a device of `make bench-tables` at tt, gm/ID from 3 to 25, the largest error of ID was 0.43% in nfet_01v8 and 1.87% in pfet_01v8, and of gds 0.82% and 3.24%. 95% of the points lie within 0.22% for the ID of nfet_01v8 and 1.17% for the gds of pfet_01v8. At ff and 85 C pfet_01v8 reaches 1.87% in ID and 3.64% in gds (the same points, 2026-12-25, after the bin edges joined the grid). The 26 tables took 72 s to build on 8 cores in a CI run on 2026-12-25. Lengths on the grid avoid this error.

After the tables, `make tables` writes `build/tables/mismatch.json`, the Pelgrom coefficients at tt and 27 C from a fixed-seed ngspice Monte Carlo of 500 pairs at each of W/L 10/1, 20/5 and 40/20 um, all at 0.1 uA per square. It gives A_VGS of 4.86 mV um for nfet_01v8 and 8.04 mV um for pfet_01v8, and 11.2 and 14.4 % um for the current ratio, within 7% of gm/ID times A_VGS. In `build/tables/passives.json`, sky130_fd_pr__res_xhigh_po_0p35 at typical is 7.38 kohm per um of length plus -213 ohm of ends and moves by less than 0.03% from -40 to 85 C, because ngspice applies no temperature coefficient to its body, and sky130_fd_pr__cap_mim_m3_1 is 2.00 fF/um2 plus 0.151 fF/um of perimeter (`python -m swegm tables`, 2026-12-25).

The kit declares temperature coefficients for the body and the two heads of sky130_fd_pr__res_xhigh_po in its combined resistor models, as given in the table below. tc1 of the body depends on the sheet resistance rs of the res corner, and the record keeps the kit's expression beside its value at each corner.

| Part | Model | tc1 (1/K) | tc2 (1/K2) | tnom |
|---|---|---|---|---|
| Body | resbody | -1.47e-3 - 5e-7 rs, so -2.47e-3 at typical (rs 2000 ohm), -2.62e-3 at high and -2.32e-3 at low | 2.7e-6 | 25 C |
| Each head | reshead | -4.3e-4 | -1.3e-5 | 25 C |

ngspice applies the coefficients to the heads, which are plain resistors of 111.9 ohm each at typical, and drops them on the body, because the body is a resistance expression of its own node voltages. The kit's issue tracker has this open. A 50 um res_xhigh_po_0p35 therefore measures 368.58 kohm at -40, 27 and 85 C, where the declared coefficients give 431.9 kohm at -40 C (17% more) and 317.6 kohm at 85 C (14% less). `make tables` reads tc1, tc2 and tnom of both parts from the kit's model file when it builds `build/tables/passives.json`, evaluates them with the rs of each corner and records the file it read, and the ngspice run of the same build gives the head's resistance. The passives helpers give R(T) = R(tnom)(1 + tc1 dT + tc2 dT^2) for the body and the heads, and the length of res_xhigh_po_0p35 that gives that resistance in ngspice, so a bench applies the coefficient by drawing that length (43.08 um at 85 C and 58.59 um at -40 C for 50 um at typical). Against ngspice on a plain resistor with the same coefficients at -40, 27 and 85 C, R(T) agrees to the 10 digits ngspice prints, and the scaled lengths give the declared resistance within 0.00003% (tests/test_passives.py, 2026-12-25). The same tests fail once ngspice moves res_xhigh_po_0p35 by 0.1% from 27 C, so that a later ngspice which applies the coefficient is noticed.

The sizer computes every figure both as ngspice simulates the resistors and with each res_xhigh_po scaled by its declared R(T) over the resistance ngspice gives at that temperature. The budgets judge the first set. The second is written to `sizes.toml` as the tables `expected.NAME_tc` and the resistors' `kohm_tc`, `python -m swegm size` prints both, and a budget that is missed only with the coefficient is listed under `unmet_with_coefficient` in the `[sizer]` table. The bias of sh_ota is a VGS/R reference (section 9), whose core current goes as VGS/R, so the coefficient moves it nearly as R/R(T), lifted by the loop gain 1/(1 - 1/(gm R)) of about 1.1. The table below gives the drawn sh_ota's figures from `python -m swegm size --ota design/sh_ota/drawn.toml` (2026-12-25). At the five corners no budget of sh_ota as drawn is missed only with the coefficient.

| Figure | Corner | As ngspice simulates | With the coefficient |
|---|---|---|---|
| Core current of the reference | fast_hot | 0.256 uA | 0.301 uA (1.172 times) |
| Core current of the reference | slow_cold | 0.281 uA | 0.235 uA (0.838 times) |
| Tail current | slow_hot | 1.254 uA | 1.498 uA |
| Supply current of the block | fast_cold | 8.05 uA | 6.90 uA |
| Hold-loop crossing | slow_hot | 314 kHz | 364 kHz |
| Settling of a 0.5 V step to 1 mV | slow_hot | 5001 ns | 4355 ns |
| DC gain at vout 1.4 V | slow_hot | 63.5 dB | 62.4 dB, both below the 64.7 dB budget |

## 7 Sizer

`python -m swegm size` sizes sh_ota and the switches and capacitors of one bank, and `--ota FILE` takes the OTA's sizes from FILE and sizes only the bank. It reads the locked limits from `signoff/sample_hold.limits.toml` and the budget split and conditions from `design/sample_hold/budget.toml`, which may hold no budget looser than its locked row, and it looks devices up in the tables, the Pelgrom coefficients and the passives that `make tables` builds. A bad specification or budget, an unknown corner, a kit other than sky130 or a missing table stops the sizer with one error line, and nothing is written. The same holds for an unknown key at any depth of either file, two corners or rows of one name, and a tracking window that the source resistance alone cannot meet. The line names the file, the key and the corner or row that holds it, before any point is sized.

The equations are in `swegm.equations`. They are the gain error, feedback factor, tau_sample, tau_amp, slew rate, the 25% slewing rule and Ts at most Tclk/2.5 of ECE 517, Lecture 16 (sample-and-hold), sections Finite gain, Speed Consideration and Slewing in opamp, and the smallest capacitor whose kT/C noise stays below a given figure. Beside them are the terms of the design review: the output-referred offset, the gain error of each step of the hold bench's levels (0.9, 0.9, 0.4, 0.4, 1.4, 1.4, 0.4, 0.4, 0.65 and 1.15 V), which is F delta(V) + (Cgg/CH)(delta(V) - delta(Vprev)) with delta(V) the integral of dv/Av(v) from the OTA's balance point, the slew current min(I_tail, 2 I_fold - I_tail), the hold-phase noise of the input pair, folding sources and mirror into the hold load at the loop's beta, the noise of the charge that Seq traps, which reaches vout as F = 1 + Cx/CH times kT over the series capacitance of the x and y sides, the tracking time constant of a bank, the settling time of a step from slewing, linear settling, ringing at a given phase margin and the slow part of the mirror's pole-zero doublet, and the phase margin of the hold loop from its folding-node, mirror and switch poles. The worked case of the lecture (Av = 1250 for Cin = 0.5 pF, CH = 2 pF and 0.1%, 1000 with Cin = 0) is a test, and a planted patch that drops the (Cin/CH + 1) term must make that test fail (`[[fault]]` dropped_gain_term), together with the sizer's hand case of the hold steps in `tests/test_sizing.py`.

The sizer is the package `swegm.sizer`, one module a role: `spec` reads the specification and budget, `devices` holds sh_ota's devices and designs, `lookups` the device lookups, `ota` the folded-cascode model, `bank` the switches, hold capacitor and the figures of a corner, `budgets` the checks, `search` and `workers` the search, and `writer` the sizes file. It takes delta(V) from the OTA's gain at 21 outputs from 0.4 to 1.4 V, with 1/Av linear between them, and the balance point where o1 and out meet with both inputs at vr. The hold-error total is the worst step's gain error, 3 sigma of the offset times F and the pedestal and residue budgets, printed term by term in the `[hold_error]` table of the sizes file. Each figure that depends on the bias is also worked out with the kit's resistor coefficient (section 6) and written beside it with the suffix `_tc`. The budgets judge the figures as ngspice simulates them, and a budget missed only with the coefficient is listed as `unmet_with_coefficient`.

The sizer searches 1536 points of tail current, folding current, mirror and folding-source lengths, folding-source drain voltage, offset split and cascode size. Each point is sized at tt, with the input pair, folding sources and mirror given the gate area of their share of the input-referred offset sigma, and every finger kept at 7 um or more, inside the tables' width bin. The points are screened at the corners of the lowest supply (slow_hot and slow_cold), and the best 30 are judged at every corner. The points are shared among worker processes forked from the sizer with its tables loaded, one for each core the process may run on, each on one thread, and `--jobs` sets another number. Results are taken in the order of the points, so the design does not depend on the number of workers. The search took 37 s on 8 cores with the wide bias in the model (28 s with the constant-gm cell), and the sizer's tests 83 s on 8 cores, against 51 s before (2026-12-25). The design of least current that meets every budget is written to `design/sample_hold/sizes.toml`. When no design does, `python -m swegm size` stops with an error that names the budgets, and `--best` writes the nearest design with those budgets listed in its `[sizer]` table.

The search run of 2026-12-25 (`python -m swegm size --best`, 37 s on 8 cores, after the wide VGS/R bias of section 9 replaced the constant-gm cell in the model) found no design that meets every budget. Its nearest design misses the budgets below. The gain at vout 1.4 V falls short at slow_cold, which was not traced further. The phase margin is met as ngspice simulates the resistors and missed only with the coefficient. These figures come from the model, whose margin was found 9 to 10 degrees high against ngspice for sh_ota as drawn. In the search the pb diode is one device of the folding sources' length, as the mirror is, because the stacked diode of sh_ota as drawn costs each point several solves of its inner node.

| Budget | Budget value | Nearest design | With the resistor coefficient | Corner |
|---|---|---|---|---|
| DC gain at vout 1.4 V | at least 64.7 dB | 59.4 dB | 60.8 dB | slow_cold |
| Phase margin of the hold loop | at least 60 degrees | 60.1 degrees, met | 59.5 degrees, missed | fast_hot |
| Gain error of the hold steps | at most 0.35 mV | 0.271 mV, met (0.4 to 1.4 V) | | slow_hot |
| Hold error, mean + 3 sigma | at most 1.95 mV | 1.83 mV, met | | slow_hot |
| Input-referred offset sigma | at most 0.379 mV | 0.365 mV, met | | fast_hot |
| Settling of a 0.5 V step to 1 mV | at most 2000 ns | 2403 ns | 2068 ns | slow_hot |
| Noise, sampled and hold phase | at most 150 uV | 132 uV, met | | fast_hot |
| Supply current of the block | at most 10 uA | 9.43 uA, met (fast_cold) | 8.39 uA, met | fast_hot |
| Gate area of sh_ota | at most 8000 um2 | 8786 um2 | | |

The hold-error total of the nearest design is made of 0.271 mV of gain error on the step from 0.4 to 1.4 V, 1.204 mV of offset (3 sigma times F = 1.1), 0.25 mV of pedestal and 0.1 mV of residue. Its balance point lies between 0.42 and 0.56 V over the corners.

The model leaves out the points below.

- The pedestal is budgeted, not computed.
- Cin is taken as half of Cgs plus Cgd, Cgb and 0.3 pF of wiring on x.
- Flicker noise and the cascodes' noise are left out, and the channel noise factor is 2/3.
- The bias devices' noise is left out. In ngspice they carry 41% of the hold-phase noise power of sh_ota as drawn at tt, and the one-pole hold-phase term is half of what ngspice gives (99 against 198 uV, `tests/test_compare_settling.py::test_noise_hold`).
- The start-up devices and the gate capacitor of the reference are sized by rule, and the start-up devices are outside the tables' width bin. The pull-ups of the reference's start-up carry 0.13 uA at tt and 0.31 uA at fast_hot in ngspice, which the sizer's budget of 0.1 uA for the start-up does not cover.
- The input pair's drain transcapacitance, a right-half-plane zero near 4 MHz for the drawn sh_ota, is not in the tables.
- The inner node of the stacked mirror is left out of the hold loop's poles.

## 8 Sizes of sh_ota

The committed `design/sample_hold/sizes.toml` holds sh_ota as drawn, carried unchanged from `design/sh_ota/drawn.toml` by `make size`, with the bank that the sizer sizes around it. `design/sh_ota/sh_ota.spice` and `benches/loop.spice` are written from it by the jinja2 templates in `swegm/templates`, and the layout writer reads the netlist written from the same sizes. Sign-off holds both committed files equal to the ones `make views` has just written. For the drawn mirror and the pb diode of the bias, each two devices in series, the lower device is looked up below the tables' first drain voltage of 50 mV by the forward and reverse currents of the EKV model, scaled to meet the table at 50 mV. Where a long stack far from its current would need a gate voltage above the tables' grid, its inner node is bracketed below that point.

Every figure that the sizer writes for sh_ota and its bank was compared with ngspice at tt and at the figure's worst corner by `tests/test_compare_ota.py`, `tests/test_compare_tracking.py`, `tests/test_compare_settling.py`, `tests/test_compare_gain.py` and `tests/test_loop_bench.py` on 2026-12-25, with sh_ota biased by the wide VGS/R cell, and the report Sizer figures of sh_ota and ngspice (in `doc`) gives each figure beside its ngspice run. The operating points, the currents, the gain at each level, the input difference over the hold levels, the offset sigma, the tracking time constant and the sampled noise agree within their tolerances. The phase margin is 9 to 10 degrees high, the crossing 20 to 22% high, the settling 26% short at tt and 25% or more at slow_hot, and the hold-phase noise half the simulated figure. These misses are failing tests listed in `signoff/pending`.

## 9 Bias of sh_ota

sh_ota is biased by a VGS/R reference whose sensing device is a wide nfet_01v8 in weak inversion (type wide), whose VGS falls with temperature at about the rate the kit declares for res_xhigh_po. It replaced a constant-gm cell, whose current goes as T/R and spread 2.01 times over the five corners as ngspice simulates the kit and 2.80 times with the kit's resistor coefficient. The hold loop pays that spread twice, in settling at the corner of least current and in supply current at the corner of most. The report Bias of sh_ota over the corners (in `doc`) compares the constant-gm cell, a VGS/R reference, a sum of PTAT and VGS/R shares and type wide, each inside a copy of sh_ota at the five corners in both views. Type wide spreads 1.38 times with the coefficient and 1.72 times without it and starts within 10 us of a 10 us supply ramp at slow_cold. `python -m swegm.bias_study` runs the study (68 ngspice runs in 42 s on 8 cores, 2026-12-25). The constant-gm cell is kept for the study in `swegm/templates/bias_cgm.spice`.

In sh_ota the cell's 216 um resistor is drawn as three segments of 72 um, and the start-up that pulls pb low is a 0.5/20 device in place of the study's 1/1, which pulled pb so far below its level that the tail stood at 0.73 uA 20 us after a 10 us ramp at slow_hot after extraction, below the 0.8 uA of ota_startup. The OTA's other sizes are as first drawn. Section 8 of the report gives the figures of sh_ota after extraction at every corner. Against the constant-gm cell the worst phase margin moves from 41.2 degrees at slow_cold to 43.9 degrees at fast_hot, the gain at the hot corners falls to 63.3 dB (slow_hot, vout 1.4 V), and the supply current of the OTA is 5.13 uA at tt and 7.02 uA at fast_cold, its greatest, against 4.70 uA at tt and 6.84 uA at fast_hot before.

The sizer models the cell (`swegm.sizer.bias`, printed by `python -m swegm bias-model`) by solving I = VGS(I)/R with xmv1 looked up at its drain voltage and the mirrors and tail taken from the tables, with the resistor as ngspice simulates it and with the kit's coefficient. sh_ota's operating point in the sizer takes its bias from the same model, with the stacked pb diode solved over its inner node. Against the study's ngspice runs the model's tail currents at tt, slow_cold and fast_hot agree within 1.7% and its spreads within 2.8% in both views, and its temperature slopes within 5.3%, apart from the ff slope with the coefficient (0.505 against 0.576 nA/K), which is a listed miss. `tests/test_extracted_bias.py` runs the bias of the extracted sh_ota at each corner in both views and compares its currents with the sizer's.
