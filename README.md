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

The tables below come from the whole `.ci/run` of commit 09eb2ff on a clean
clone (`signoff run signoff/lowpass.toml`). In that run int_bal is the
capacitance-only extraction of its Magic layout in all four integrator
positions, and bias_cgm, in_stage and coef1 to coef4 are schematics (xschem
netlists). Only the model_cutoff row compares the model with them. The
corners are the locked ones (tt: 1.8 V, 27 C; ss_cold: ss, 1.6 V, -40 C,
high R and C; ff_hot: ff, 1.98 V, 125 C, low R and C), with the 30
fixed-seed mismatch samples at tt and tt at 27 C and 125 C for noise. The
figures were read from that run with `python3 -m cayo.results build/signoff
--whole` and rounded; the offset cell gives mean - 3 sigma / mean + 3 sigma.

| Row | Unit | Limit | Kind | tt | ss_cold | ff_hot | tt, 3sigma of 30 samples | tt 27 C | tt 125 C |
|---|---|---|---|---|---|---|---|---|---|
| gain_1k | dB | -1 to 1 | specification | 0.0215 | 0.0691 | -0.0356 |  |  |  |
| cutoff | kHz | 14 to 26 | specification | 19.15 | 14.42 | 25.13 |  |  |  |
| im3 | dBc | <= -40 | specification | -57.37 | -55.33 | -60.16 |  |  |  |
| offset | nA | -100 to 100 | specification |  |  |  | -136.6 / 143.8 |  |  |
| noise | nA | <= 2.5 | specification |  |  |  |  | 2.021 | 1.993 |
| startup (2) | us | <= 50 | specification | 40.2 | 46.3 | 39.5 |  |  |  |
| supply_current (2) | uA | <= 150 | specification | 148.3 |  |  |  |  |  |
| function_typ | dB | -1 to 1 | specification | 0.0405 |  |  |  |  |  |
| function_corners | dB | >= 40 | specification | 57.34 | 65.49 | 49.88 |  |  |  |
| stability | % | <= 16 | specification | 12.10 | 10.76 | 14.43 |  |  |  |
| cm_stability | % | <= 20 | specification | 0.0003 | 0.0002 | 0.0003 |  |  |  |
| model_cutoff | % | <= 5 | specification | 0.276 | 0.679 | 0.089 |  |  |  |
| im3_stretch | dBc | <= -46 | specification, stretch | -57.37 | -55.33 | -60.16 |  |  |  |
| cutoff_stretch | kHz | 17 to 23 | specification, stretch | 19.15 | 14.42 | 25.13 |  |  |  |

The offset misses its limit (doc/attempts/offset.rst, eight attempts). The
supply current meets its limit on the nominal die; over the 30 mismatch
samples of the same run (figure offset.supply_ua of each sample) it reaches
152.3 uA at mean + 3 sigma, which the project row supply_mismatch holds at
150 uA (doc/attempts/supply.rst). Both are listed in `signoff/pending`. The
cutoff_stretch row is a stretch goal and is missed at ss_cold and ff_hot.

The project's own rows of the same run (kind project in
`signoff/lowpass.toml`, core_im3 a project stretch row) are listed below
with their worst value over the corners (and the temperature and supply
sweeps where a row has them).

| Row | Limit | Worst | Where |
|---|---|---|---|
| cutoff_crossings (cutoff at -40 and 125 C, 1.6 and 1.98 V) | 14 to 26 kHz | 14.42 kHz (25.13 at the other end) | ss_cold, -40 C, 1.6 V |
| cm_shift (each core under a 130 nA common-mode error) (2) | <= 500 nA | 46.8 nA | ss_cold |
| cm_settle (2) | <= 100 us | 11.1 us | ss_cold |
| core_margin (M1, the followers, the sense pair and the tail at full scale) | >= 50 mV | 67.2 mV | ff_hot |
| mirror_margin (every saturated device of coef1 to coef4, two tones) | >= 50 mV | 58.6 mV | ss_cold |
| input_margin (every saturated device of in_stage, two tones) | >= 50 mV | 59.7 mV | ss_cold |
| core_if2 (forward current of M2) | >= 3 uA | 3.46 uA | ff_hot |
| core_im3 (one int_bal, stretch) | <= -62 dBc | -49.1 dBc | ff_hot |
| supply_mismatch (mean + 3 sigma over the 30 samples) | <= 150 uA | 152.3 uA | tt |
| overload_recovery (10 uA peak burst) (2) | <= 100 us | 92.8 us | ss_cold |
| class_a_bias (VBA unit over 1 uA, every crossing) | 0.95 to 1.1 | 0.989 and 1.082 | ss_cold, -40 C, 1.6 V and ff_hot, -40 C, 1.98 V |
| startup_step (200 nA step at IOUT after start-up) | >= 178 nA | 199.1 nA | ff_hot |
| startup_branch (start-up branches once started) (1) | <= 50 nA | 34.4 nA | ff_hot |
| restart (bias within 1% after a 40 us supply interruption, 1.6 V, -40 C) (2) | <= 50 us | 38.9 us | ff_hot_high_rc |
| restart_supply (supply after the interruption against before it) (2) | <= 1% | 0.003% | ff_hot_high_rc |

The row marked (1) comes from `signoff sim signoff/lowpass.toml restart startup
--corner tt,ss_cold,ff_hot`, on bias_cgm's start-up (a sense on a copy of the
multiplier's own branch, an always-on pull-up of 40 long pfets and a kick
capacitor from VDD), which came after the whole run above, before the
start-up pull-up and the slower class-A kick (28.5 to 34.4 nA again at the
five corners in the startup run of the rows marked (2)). The locked limits
now also cross each MOS corner with the other passive corner
(ss_cold_low_rc, ff_hot_high_rc). At those two corners class_a_bias,
mirror_margin, core_if2 and cutoff_crossings miss; `signoff/pending` gives
each figure and its run. model_cutoff, which had no figure at
ff_hot_high_rc (the model's stage deck missed the bias check there), gives
0.080 to 0.839% at all five corners in the whole `.ci/run` of 0bf903b, after
the slower class-A kick; why the stage deck now lands was not examined.

The rows marked (2) come from `signoff sim signoff/lowpass.toml startup
--corner tt,ss_cold,ff_hot,ss_cold_low_rc,ff_hot_high_rc` on the present
circuit (a pull-up on each core's C1, a common-mode loop of three times the
gain and a slower class-A kick), with the startup bench that times every
bias current of bias_cgm and of the cells (VGG's branch, a core's tail and
M1 in each int_bal, the class-A units) and the supply current to 1% after a
10 us ramp. Row startup is met at those three corners but not at
ss_cold_low_rc and ff_hot_high_rc (62.3 and 60.0 us), nor at 125 C and
1.6 V, where the class-A units come up after the cores run
(doc/attempts/startup.rst, listed in `signoff/pending`). The change moved
the other rows little: at tt, `signoff sim signoff/lowpass.toml step tran
offset noise classa cmstep core model overload --corner tt` gives an offset
of -152.4 / +141.6 nA and a supply over the samples of 154.2 uA at mean + 3
sigma, and `signoff sim signoff/lowpass.toml restart im3 ac --corner tt`
gives IM3 -58.9 dBc and a cutoff of 18.99 kHz. The restart rows (2) come
from `signoff sim signoff/lowpass.toml restart --corner
tt,ss_cold,ff_hot,ss_cold_low_rc,ff_hot_high_rc`: 34.3 to 38.9 us at all
five corners (56.4 us at ff_hot_high_rc before the slower class-A kick). The
overload_recovery row (2), judged at ss_cold, comes from `signoff sim
signoff/lowpass.toml overload --corner
ss_cold,ff_hot,ss_cold_low_rc,ff_hot_high_rc` (120.3 us in the whole run
above), and cm_shift and cm_settle (2) from `signoff sim signoff/lowpass.toml
cmstep --corner ss_cold,ff_hot,ss_cold_low_rc,ff_hot_high_rc` (132.5 nA and
55.3 us before, with a common-mode loop gain of one).

In that run the spec check ended OPEN (21 of 24 items). Missed, and listed
in `signoff/pending` with their figures and records: the offset,
supply_mismatch and the overload recovery (doc/attempts/overload.rst). Every bench that starts from
an operating point solves a nominal bias_cgm alone first and compares its
own bias with it (bench/bias_check.spice, figure bias_error_pct): beyond
1%, or 5% of VDD on the bus of a mismatch sample, the bench prints a
failing main figure. The offset bench reads its figure from that checked
operating point.

Three planted circuit faults run with the whole configuration: a unit
dropped from coef3's d3 copies (row stability), the start-up's kick
capacitor returned to VSS (row startup, which now misses on the design
itself, so that the fault can catch nothing and is listed in
`signoff/pending` until the row passes) and the bias bus held at the zero
state (bias_zero_state: the ac bench's bias check fails the cutoff with a
bias error of 100%). In the run above the fault check caught the last two,
but could not apply the first patch, drawn on coef3 before its resizing,
and the verdict was SIGNOFF FAIL (doc/failures.rst, 85). Drawn again, that
fault fails row stability at ff_hot (16.52%, `signoff sim
signoff/lowpass.toml step --corner ff_hot` on a patched copy). The whole
`.ci/run` of 0d8025f, with the patch drawn again, gave the same figures,
its fault check caught all three, and both configurations ended SIGNOFF
OPEN (exit 0) in 40.8 minutes.
The headroom of every stack is in `doc/headroom.rst`, and each block's
shortest bench at the crossings in `doc/crossings.rst` (`make crossings`,
not rerun on the present sizes).

The model bench (`[[bench]] name = "model"`, `cayo/fit.py`) fits the
behavioural model `cayo/model.py` at each corner from stage benches that
hold each int_bal between the cells of its filter position, runs the
filter's own ac deck on the same netlist, and prints both cutoffs (row
model_cutoff). In CI it runs with `--linear`: the row needs only the
linear fit, and the tones bench that gives the cubic terms (about 5 of its
16 minutes at ff_hot, read from the run folder's file times in the whole
`.ci/run` of 0bf903b) runs in `make dynamic-range` and `make model-offset`,
which repeat the whole fit. Its mismatch samples, which give the model's
offset, run outside CI (`make model-offset`). The model's long amplitude sweeps, IM3
and THD from 10 nA to 4 uA per tone with the noise floor and the dynamic
range, are in `doc/dynamic_range.rst` (`make dynamic-range`, run on an
earlier netlist).

The whole `.ci/run` of 803a7ca, on a clean clone with an empty HOME, took
38.2 minutes on 8 cores and 224.0 CPU-minutes (spec check of the lowpass
configuration 1538 s, its fault check 638 s), over the 30 minutes and the
200 CPU-minutes that CI aims at; a 2-core machine would need about 112
minutes. The ac bench at its 25 points, the startup, tran, restart, offset
and im3 benches take the most, and the fault check runs the startup bench
again for a fault that cannot catch while row startup misses. Earlier, the
model bench at tt ended last: its stage benches
solve about a dozen operating points, gmin stepping first, which source
stepping alone could not replace (doc/failures.rst, 83 and 84).

int_bal is drawn by `layout/int_bal.tcl` (Magic, the kit's device
generators, wires on explicit coordinates). `signoff run
signoff/integrator.toml` finds no DRC error (KLayout deck and Magic rules),
matches it to the schematic in netgen, and catches the planted layout fault
(the sense pair's gates crossed). Each sense pair is placed ABBA about its
centre between dummies with R1 and R2 beside it, the common-mode injection
pairs M20/M21 and M22/M23 are interleaved, and core B is a translated copy
of core A; `tests/test_layout_matching.py` reads that order from the script.
The two banks of six MIM units lie side by side above the devices. The
cell's area is 78,519 um2 (signoff figure int_bal.area_um2, against the
plan's 30,000).

![Layout of int_bal](doc/plots/int_bal_layout.png)

The response at the three corners is plotted below against the Butterworth
prototype at each corner's cutoff, and the response to a 0.2 uA input step.
Both come from the extracted int_bal with the other cells as schematics,
made by `make plots`, which runs `signoff sim signoff/lowpass.toml ac
--corner tt,ss_cold,ff_hot` and the same for step, im3 and noise. They were
drawn on the netlists before the present mirrors, int_bal and bias_cgm
(cutoff 18.4 kHz at tt) and were not redrawn since.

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
device group at a time (`cayo/breakdown.py`), `make model-offset` runs the
model bench at tt with its mismatch samples, and `make schematic-figures` redraws the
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
