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

RESULTS_TABLE

## 3. Use

On a fresh machine two commands do all the set-up and work. `make` builds the
netlists from the xschem sources and runs every bench once at the typical
corner, then prints the results table. `make test` runs the tests: pytest,
then `signoff run` whole on each configuration in `signoff/`, then prints
`signoff/pending`. CI runs `.ci/run`, which installs the Python packages of
`requirements.txt`, checks that the tools are on PATH and calls `make test`.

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
| cayo/     | spectrum.py (FFT measurement), coefficients.py                  |
| signoff/  | lowpass.toml, the locked lowpass.limits.toml, pending           |
| tests/    | pytest tests, cases/, fixtures/, faults/                        |
| doc/      | design_review.rst, failures.rst, coefficients.rst               |
