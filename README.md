<!-- ------------------------------------------------------------------------ -->
<!-- README.md : Cayo-Lowpass anti-alias filter IP                             -->
<!-- ------------------------------------------------------------------------ -->

# Cayo-Lowpass

Cayo-Lowpass is a fourth-order Butterworth current-mode anti-alias filter with
a 20 kHz cutoff, for SKY130 (sky130A). It sits between a current-output MEMS
front end and an ADC and runs from one 1.6 to 1.98 V supply over -40 to 125 C.
Every integrator is a balanced PSTI (proportional source transconductances)
companding integrator: two matched cores whose input device M2 works in the
linear region and whose output device M1 works in saturation, a wide-swing
cascode subtractor, and a common-mode loop. A constant-gm beta multiplier on
res_high_po biases every block, and wide-swing cascode mirrors set the
leapfrog coefficients d1 to d4.

## 1. Block diagram

The filter is two two-integrator loops in cascade.

```
            u (pair)       x1            x1 (pair)       x2            x2 (pair)
 IIN --> in_stage ----> I1 ----> coef1 -----------> I2 ----> coef2 -----------> I3 ...
  VCM <--'              ^          |  d1 x1         |          |  -d2 x2
                        +----------+----------------+----------+
                                     section A (Q 0.541)

 ... I3 ----> coef3 -----------> I4 ----> coef4 ----------------------> IOUT
     ^          |  d3 x3          |          |  -d4 x4 to I3
     +----------+-----------------+----------+
                     section B (Q 1.307)

 bias_cgm (beta multiplier, res_high_po, start-up) --> VBN VBNC VBP VBPC VGG VBA to every cell
```

## 2. Results

The datasheet, with the theory of operation, the typical curves and the
behavioural model, is [doc/datasheet.rst](doc/datasheet.rst).

The tables below come from `signoff run signoff/lowpass.toml` on commit
9440523, before in_stage and the class-A reference were resized (offset
attempt 5) and before the benches checked their bias; what has moved since is
in the table after them. In that run int_bal is the capacitance-only extraction of its Magic layout in all
four integrator positions, and bias_cgm, in_stage and coef1 to coef4 are
schematics (xschem netlists). Only the model_cutoff row compares the model
with them. The corners
are the locked ones (tt: 1.8 V, 27 C; ss_cold: ss, 1.6 V, -40 C, high R and
C; ff_hot: ff, 1.98 V, 125 C, low R and C), with the 30 fixed-seed mismatch
samples at tt and tt at 27 C and 125 C for noise. The figures were read from
that run's values with `python3 -m cayo.results build/signoff --whole` and
rounded; the offset cell gives mean - 3 sigma / mean + 3 sigma.

| Row | Unit | Limit | Kind | tt | ss_cold | ff_hot | tt, 3sigma of 30 samples | tt 27 C | tt 125 C |
|---|---|---|---|---|---|---|---|---|---|
| gain_1k | dB | -1 to 1 | specification | 0.0664 | 0.1598 | -0.0180 |  |  |  |
| cutoff | kHz | 14 to 26 | specification | 18.44 | 14.51 | 25.19 |  |  |  |
| im3 | dBc | <= -40 | specification | -56.54 | -55.20 | -60.14 |  |  |  |
| offset | nA | -100 to 100 | specification |  |  |  | -181.5 / 158.0 |  |  |
| noise | nA | <= 2.5 | specification |  |  |  |  | 2.141 | 2.074 |
| startup | us | <= 50 | specification | 20.25 | 21.69 | 30.05 |  |  |  |
| supply_current | uA | <= 150 | specification | 148.0 |  |  |  |  |  |
| function_typ | dB | -1 to 1 | specification | 0.0856 |  |  |  |  |  |
| function_corners | dB | >= 40 | specification | 59.12 | 66.00 | 49.83 |  |  |  |
| stability | % | <= 16 | specification | 12.27 | 11.21 | 14.17 |  |  |  |
| cm_stability | % | <= 20 | specification | 0.0000 | 0.0000 | 0.0002 |  |  |  |
| model_cutoff | % | <= 5 | specification | 0.184 | 0.362 | 0.040 |  |  |  |
| im3_stretch | dBc | <= -46 | specification, stretch | -56.54 | -55.20 | -60.14 |  |  |  |
| cutoff_stretch | kHz | 17 to 23 | specification, stretch | 18.44 | 14.51 | 25.19 |  |  |  |

The supply current row reads the nominal die. Over the 30 mismatch samples
of the same run at tt (figure offset.supply_ua of each sample) it is 146.5 uA mean, 188.2 uA at
mean + 3 sigma, and 11 samples exceed 150 uA; this stands in
`signoff/pending` (supply_mismatch). The two-tone sum products at 15.5 and
16 kHz reach -45.3 dBc at tt in the same run (figure im3.products_worst_dbc),
above the IM3 products that the im3 row judges (datasheet section 3).

The project's own rows of the same run (kind project in
`signoff/lowpass.toml`, core_im3 a project stretch row) are listed below
with their worst value over the corners (and the temperature and supply
sweeps where a row has them).

| Row | Limit | Worst | Where |
|---|---|---|---|
| cutoff_crossings (cutoff at -40 and 125 C, 1.6 and 1.98 V) | 14 to 26 kHz | 14.45 kHz (25.19 at the other end) | ss_cold, 125 C, 1.6 V |
| cm_shift (each core under a 130 nA common-mode error) | <= 500 nA | 132.7 nA | ss_cold |
| cm_settle | <= 100 us | 55.5 us | ss_cold |
| core_margin (M1 and the followers at full scale) | >= 50 mV | 251.4 mV | ff_hot |
| core_if2 (forward current of M2) | >= 3 uA | 3.45 uA | ff_hot |
| core_im3 (one int_bal, stretch) | <= -62 dBc | -49.1 dBc | ff_hot |
| overload_recovery (10 uA peak burst) | <= 100 us | 117.4 us | ss_cold |
| class_a_bias (VBA unit over 1 uA, every crossing) | 0.95 to 1.1 | 1.070 | ss_cold, -40 C, 1.98 V |
| startup_step (200 nA step at IOUT after start-up) | >= 178 nA | 199.6 nA | ff_hot |
| startup_branch (start-up branches once started) | <= 50 nA | 20.5 nA | ss_cold |

Offset attempt 5 (in_stage's class-A units and sinks, the VBA reference
drawn as the same unit, MA1 as 64 units; doc/attempts/offset.rst) moved the
figures below, from `signoff sim signoff/lowpass.toml BENCH` on this design
(int_bal extracted, the other cells schematic). The other rows were not
rerun one by one on it; `make test` runs them all.

| Figure | Command | Now | In the tables above |
|---|---|---|---|
| offset, 3 sigma about the mean | `offset --corner tt --samples 30` | -197.3 / +166.5 nA (sigma 60.6) | -181.5 / +158.0 nA (sigma 56.6) |
| in_stage's share of the offset sigma | same, mismatch in in_stage alone | 22.3 nA | 36.2 nA |
| supply over the 30 samples, mean + 3 sigma | same (offset.supply_ua) | 154.4 uA (mean 147.05, sigma 2.45) | 188.2 uA (mean 146.5, sigma 13.9) |
| supply_current | `startup --corner ss_cold,tt,ff_hot` | 146.8 uA | 148.0 uA |
| startup (ss_cold / tt / ff_hot) | same | 26.3 / 24.3 / 13.9 us | 21.7 / 20.3 / 30.1 us |
| class_a_bias, every crossing | same, with the crossings | 0.9935 to 1.0841 | up to 1.070 |
| cutoff (ss_cold / tt / ff_hot) | `ac --corner ss_cold,tt,ff_hot` | 14.54 / 18.46 / 25.15 kHz | 14.51 / 18.44 / 25.19 kHz |
| in_stage margin (ss_cold / tt / ff_hot) | `headroom --schematic --corner ss_cold,tt,ff_hot` | 59.8 / 82.4 / 119.8 mV | 34.6 / 54.2 / 87.9 mV |
| core margin with the sense pair and tail (ss_cold / tt / ff_hot) | `core --corner ss_cold,tt,ff_hot` | 22.0 / 179.7 / 44.6 mV | 251.4 mV least (M1 and the followers only) |

The project rows added with these changes are supply_mismatch (offset bench,
mean + 3 sigma over the samples at most 150 uA), mirror_margin and
input_margin (im3 bench, at least 50 mV over VDSAT in every mirror and in
in_stage at the two-tone full scale); core_margin now reads the sense pair
and the tail as well. supply_mismatch, mirror_margin and core_margin are
missed and listed in `signoff/pending` with the offset and the overload
recovery. Every bench that starts from an operating point solves a nominal
bias_cgm alone first and compares its own bias with it (bench/bias_check.spice,
figure bias_error_pct): beyond 1%, or 5% of VDD on the bus of a mismatch
sample, the bench prints a failing main figure.

The verdict is SIGNOFF OPEN once the rows above that miss are listed in
`signoff/pending` with their figures: the offset (`doc/attempts/offset.rst`)
and the overload recovery (`doc/attempts/overload.rst`). The cutoff holds at
every corner, temperature and supply after the integrators' excess phase was
cancelled (`doc/attempts/cutoff.rst`, attempt 6). Three planted circuit
faults run with the whole configuration. The third, bias_zero_state, holds
the bias bus at the zero state, and the ac bench's bias check fails the
cutoff (0 kHz, bias error 100%, `signoff sim signoff/lowpass.toml ac
--corner tt` on a patched copy). The first two are a unit dropped from coef3's d3 copies,
which row stability catches at ff_hot (step overshoot 16.2% against 16), and
a start-up pull-up that never conducts, which row startup catches at every
corner (1000 us, the bench's ceiling). Both figures come from `signoff sim
signoff/lowpass.toml step` and `startup` at the three corners on a copy with
the patch applied (extracted int_bal, the patched cell's schematic); the
fault check of the whole run repeats them. The headroom of every stack at
the corners and crossings is in `doc/headroom.rst`, and each block's
shortest bench at the crossings in `doc/crossings.rst`; both are runs
outside CI (`make headroom`, `make crossings`).

The model bench (`[[bench]] name = "model"`, `cayo/fit.py`) fits the
behavioural model `cayo/model.py` at each corner from stage benches that
hold each int_bal between the cells of its filter position, runs the
filter's own ac deck on the same netlist, and prints both cutoffs (row
model_cutoff). The model's long amplitude sweeps, IM3 and THD from 10 nA to
4 uA per tone with the noise floor and the dynamic range, are in
`doc/dynamic_range.rst` (`make dynamic-range`).

int_bal is drawn by `layout/int_bal.tcl` (Magic, the kit's device
generators, wires on explicit coordinates). `signoff run
signoff/integrator.toml` finds no DRC error (KLayout deck and Magic rules),
matches it to the schematic in netgen, and catches the planted layout fault
(the sense pair's gates crossed). The cell's area is 55,862 um2 (signoff figure int_bal.area_um2, against
the plan's 30,000).
The two cores are mirror images about the middle, each sense pair and the
subtractor's mirror pairs sit side by side with dummies, and the two banks of
six MIM units lie side by side above the devices.

![Layout of int_bal](doc/plots/int_bal_layout.png)

The response at the three corners is plotted below against the Butterworth
prototype at each corner's cutoff, and the response to a 0.2 uA input step.
Both come from the extracted int_bal with the other cells as schematics,
made by `make plots`, which runs `signoff sim signoff/lowpass.toml ac
--corner tt,ss_cold,ff_hot` and the same for step, im3 and noise.

![Magnitude response at the corners](doc/plots/magnitude_corners.png)

![Step response at the corners](doc/plots/step_corners.png)

## 3. Use

On a fresh machine two commands do all the set-up and work. `make` builds the
netlists from the xschem sources and the layout of int_bal, runs the benches
of the specification's rows once at the typical corner (the model bench
among them), then prints the results table. Each row of that table has its
kind (specification, project, stretch) and limit as `signoff/lowpass.toml`
and its included limits file give them, and the netlists that its run used
(int_bal extracted, the other cells schematic). `make test` runs the tests: pytest,
then `signoff run` whole on each configuration in `signoff/`, then prints
`signoff/pending`. CI runs `.ci/run`, which installs the Python packages of
`requirements.txt`, checks that the tools are on PATH and calls `make test`.
`make coefficients` rewrites `doc/coefficients.rst` from the core bench,
`make plots` redraws the plots of the benches at the three corners, `make
dynamic-range` runs the model bench at the three corners, the im3 bench at
tt at 0.25, 1 and 2 uA per tone, and the model's sweeps into
`doc/dynamic_range.rst` with the transistor points beside the model, `make
offset-breakdown` reruns the offset bench's 30 samples with mismatch in one
device group at a time (`cayo/breakdown.py`), and `make schematic-figures` redraws the
schematic figures of psti_core and subtractor (xschem's SVG, drawn to PNG by
`design/render.py` in KLayout). The plots and the sweep need matplotlib,
from `requirements-plots.txt`.
`python3 -m cayo.model PARAMS.toml` prints the behavioural model's cutoff,
IM3 at 1 uA per tone, 3 sigma output offset (when the file has offsets) and
input-referred noise for one parameter file; the model bench writes one,
`model_params.toml`, in its run folder at each corner.

The project needs these tools on PATH: `xschem`, `ngspice`, `magic`, `make`,
Python 3 with NumPy and pytest, and `signoff`, the project's sign-off
command. `make` also builds the layout of int_bal (`make layout`, Magic into
`build/layout/`), since every bench simulates its extracted netlist. The kit
is sky130A under `$PDK_ROOT` (default `/opt/pdk`). The last line of `signoff
run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

## 4. Repository

The folders are listed below.

| Folder    | Contents                                                        |
|-----------|-----------------------------------------------------------------|
| design/   | xschem leaf cells (.sch, .sym), int_bal.spice, lpf4.spice, render.py (schematic figures) |
| layout/   | int_bal.tcl (Magic layout script), render.py (layout picture)   |
| bench/    | ngspice decks, one for each bench; model_stages.cir and the model bench's decks |
| cayo/     | spectrum.py (FFT), coefficients.py, results.py, model.py, fit.py (model bench), dynamic_range.py, breakdown.py, plots.py |
| signoff/  | lowpass.toml, integrator.toml, the locked limits, pending       |
| tests/    | pytest tests, their inputs (cases/), planted faults (faults/)   |
| doc/      | datasheet, dynamic_range, design_review, failures, headroom, crossings, coefficients, attempts/, plots/ |
