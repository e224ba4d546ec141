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

 bias_cgm (beta multiplier, res_high_po, start-up) --> VBN VBNC VBP VBPC VGG to every cell
```

## 2. Results

The figures below come from the schematic netlists (xschem leaf cells and
the hand-written int_bal and lpf4 levels), not from a layout and not from a
model. They were made by `signoff run signoff/lowpass.toml` at the three
locked corners (tt: 1.8 V, 27 C; ss_cold: ss, 1.6 V, -40 C, high R and C;
ff_hot: ff, 1.98 V, 125 C, low R and C), the 30 fixed-seed mismatch samples
at tt, and tt at 27 C and 125 C for noise. The table was written by
`python3 -m cayo.results build/signoff --whole` from that run. The offset
cell gives mean - 3 sigma / mean + 3 sigma. A negative start-up time means
that the bias current was already within 1% before the supply ramp ended.

| Row | Unit | Limit | Kind | tt | ss_cold | ff_hot | tt, 3sigma of 30 samples | tt temp=27 | tt temp=125 |
|---|---|---|---|---|---|---|---|---|---|
| gain_1k | dB | -1 to 1 | binding | -0.1583 | -0.2194 | -0.1466 |  |  |  |
| cutoff | kHz | 14 to 26 | binding | 19.28 | 13.79 | 25.13 |  |  |  |
| im3 | dBc | <= -40 | binding | -49.91 | -37.81 | -20.9 |  |  |  |
| offset | nA | -100 to 100 | binding |  |  |  | -185.6 / 228.5 |  |  |
| noise | nA | <= 2.5 | binding |  |  |  |  | 2.38 | 1.776 |
| startup | us | <= 50 | binding | 2.117 | 9.322 | -0.9287 |  |  |  |
| supply_current | uA | <= 150 | binding | 143.7 |  |  |  |  |  |
| function_typ | dB | -1 to 1 | binding | -0.1538 |  |  |  |  |  |
| function_corners | dB | >= 40 | binding | 57.45 | 69.11 | 50.76 |  |  |  |
| stability | % | <= 16 | binding | 11.55 | 10.91 | 11.58 |  |  |  |
| cm_stability | % | <= 20 | binding | 0 | 0 | 0 |  |  |  |
| model_cutoff | % | <= 5 | binding | not measured |  |  |  |  |  |
| im3_stretch | dBc | <= -46 | stretch | -49.91 | -37.81 | -20.9 |  |  |  |
| cutoff_stretch | kHz | 17 to 23 | stretch | 19.28 | 13.79 | 25.13 |  |  |  |

The run's verdict is SIGNOFF OPEN: every figure that misses its limit is
listed in `signoff/pending`, with the parts not built yet (the model, the
int_bal layout and the planted faults). The slow and fast corners are not
closed yet. The stretch cutoff window (17 to 23 kHz) is out of reach untrimmed
by analysis, because the process spread of 1/(R C) alone is a ratio of 1.67
against the window's 1.35.

The design figures of one balanced integrator below come from
`signoff sim signoff/lowpass.toml core --corner tt` (schematic, int_bal alone
with a kit-device replica of a mirror input as its load).

| Figure        | Value  | Unit   | Meaning                                            |
|---------------|--------|--------|----------------------------------------------------|
| w0_krad       | 116.8  | krad/s | integration constant under balanced drive          |
| w1_ratio      | -0.021 |        | damping fitted at 2 and 20 kHz, over w0            |
| gms2_us       | 17.23  | uS     | source transconductance of the input device M2     |
| idd_ua        | 16.15  | uA     | supply current of one int_bal                      |
| im3_dbc       | -49.30 | dBc    | two tones of 0.27 uA per side at 5 and 5.5 kHz     |

The mirror ratios against those computed from this fit are in
`doc/coefficients.rst`. The filter's own cutoff and step response set w0
and d3, because the integrators in the filter run faster than the lone core
bench shows: the damped-integrator response built from this fit and the
built ratios (`cayo/coefficients.py`) gives a cutoff of 17.3 kHz, against
19.3 kHz on the transistors (`doc/failures.rst`, No. 20).

The response at typical is plotted below against the Butterworth prototype
at 19.1 kHz, and the response to a 0.2 uA input step (11.6% overshoot against
10.8% for the prototype). Both come from the schematic netlists, made by
`make plots`, which runs `signoff sim signoff/lowpass.toml ac --corner tt` and
`signoff sim signoff/lowpass.toml step --corner tt`.

![Magnitude response at tt](doc/plots/ac_tt.png)

![Step response at tt](doc/plots/step_tt.png)

## 3. Use

On a fresh machine two commands do all the set-up and work. `make` builds the
netlists from the xschem sources and runs every bench once at the typical
corner, then prints the results table. `make test` runs the tests: pytest,
then `signoff run` whole on each configuration in `signoff/`, then prints
`signoff/pending`. CI runs `.ci/run`, which installs the Python packages of
`requirements.txt`, checks that the tools are on PATH and calls `make test`.
`make coefficients` rewrites `doc/coefficients.rst` from the core bench, and
`make plots` redraws the plots (it needs matplotlib, from
`requirements-plots.txt`).

The project needs these tools on PATH: `xschem`, `ngspice`, `make`, Python 3
with NumPy and pytest, and `signoff`, the project's sign-off command. The kit
is sky130A under `$PDK_ROOT` (default `/opt/pdk`). The last line of `signoff
run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

## 4. Repository

The folders are listed below.

| Folder    | Contents                                                        |
|-----------|-----------------------------------------------------------------|
| design/   | xschem leaf cells (.sch, .sym), int_bal.spice, lpf4.spice       |
| bench/    | ngspice decks, one for each bench                               |
| cayo/     | spectrum.py (FFT measurement), coefficients.py, results.py      |
| signoff/  | lowpass.toml, the locked lowpass.limits.toml, pending           |
| tests/    | pytest tests and their inputs (cases/)                          |
| doc/      | design_review.rst, failures.rst, coefficients.rst, plots/       |
