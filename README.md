# Tavlok

Tavlok is a clock PLL for one tile of an AI accelerator. It multiplies a 250 MHz reference by an
even N from 8 to 16, giving 2.0 to 4.0 GHz in 500 MHz steps, on ASAP7 FinFETs at 0.7 V ±5 % from
0 to 100 °C. Each DVFS step changes N and relocks from a band code that calibration stored for it.
The loop is an integer-N charge-pump PLL whose pump steers fixed UP and DN currents between the
loop filter and a dummy branch held at the C1 node by a unity-gain buffer. Every analog block is
hand-written SPICE on the kit's transistors. This is a pre-layout design on predictive models.

```
            up, upb                 vctrl                 clk
 ref ──►┌─────┐────►┌──────────┐──────────►┌───────────┐─────►┌────────┐──► tile clock
        │ PFD │     │ steering │  R-C1-C2  │ ring with │      │ buffer │
   ┌───►└──▲──┘────►│   pump   │◄── c1     │ 4-bit C   │      └───┬────┘
   │  park ┘ dn, dnb└────▲─────┘    ▲      │ band bank │          │ ckdiv
   │                     │ ibias    │ hold └─────▲─────┘      ┌───▼────┐
   │                 ┌───┴──┐ vpre  │            │ band[3:0]  │ TSPC ÷2│
   │                 │ bias ├───────┘            │            └───┬────┘
   │                 └──────┘               control logic     ┌───▼────┐
   └──────── fb ◄──────────────────────────── (p, band) ─────►│ ÷P 4-8 │
                                                              └───┬────┘
                                                                  │ fb
```

## Results

Every figure is from a schematic simulation with estimated wire loads, made by one run of
`.ci/run` (and so of `signoff run signoff/tavlok.toml`) on a clean clone of commit 26ff99b, at the tt (0.70 V, 25 °C), ss_hot (0.665 V,
100 °C) and ff_cold (0.735 V, 0 °C) corners. The run that made each figure is named.

| Figure | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Locked at N = 16 | 1 | 1 | 1 | 1 | settling run and ten-cycle run |
| Static phase error (ps) | ≤ 20 | 9.95 | 18.84 | 8.80 | settling run |
| Settling from a 100 ps step (ns) | | 60 | 280 | 68 | settling run |
| Ring cycles per reference cycle | 16 | 16 | 16 | 16 | ten-cycle run |
| Correction sign from a 25 ps lag | UP | UP | UP | UP | ten-cycle run |
| Power at 4 GHz (mW) | ≤ 12 at tt | 0.66 | 0.62 | 0.92 | ten-cycle run |
| Band 0, lowest frequency (GHz) | ≤ 2.0 | 1.266 | 0.898 | 1.832 | ring bench |
| Band 15, highest frequency (GHz) | ≥ 4.0 | 6.329 | 4.894 | 7.451 | ring bench |
| Band overlap (% of a step) | ≥ 20 | 79.1 | 28.9 | 120.7 | ring bench |
| Ring gain kv (per V) | 1.2 to 1.6 planned | 0.99 to 1.89 | 0.83 to 1.51 | 0.94 to 1.86 | ring bench |
| Ring shift, 0.665 to 0.735 V (%) | | 7.2 | 7.4 | 6.7 | ring bench |
| UP/DN mismatch, 0.25 to 0.45 V (%) | ≤ 5 | 0.016 | 0.85 | 0.010 | pump bench |
| UP/DN mismatch, worst of 20 seeds (%) | ≤ 5 | 4.36 | | | pump_mismatch bench |
| Pump current (uA) | | 53.5 | 53.2 | 64.6 | pump bench |
| Pump over bias current | ≤ 8 | 5.47 | 5.26 | 5.66 | pump bench |
| PFD reset width (ps) | 40 to 80 | 56.8 | 76.9 | 45.0 | pfd bench |
| Vctrl to vpre at release (mV) | ≤ 5 | 0.35 | 1.01 | 0.02 | sequence bench |
| Vctrl drift over a trial (mV) | ≤ 2 | 0.19 | 2.02 | 0.23 | sequence bench |
| Start-up, en to Vctrl on vpre (ns) | ≤ 256 | 60.9 | 133.9 | 36.4 | sequence bench |
| Divider miscounts, band 15, Vctrl at vdd | 0 | 0 | 0 | 0 | divider bench |

The loop bench took 21 to 28 CPU-minutes a corner in that run, most of it in the ten-cycle run on
all 609 transistors. The tuning curves and the lock transient at tt are in `doc/plots/`, drawn
from the same run by `make plots`.

Loop bandwidth, phase margin, reference spur, relock time and random jitter come from the model
bench, which is not built yet, so no figure is given for them. The trial drift at ss_hot misses
the project's own 2 mV row.

The specification's rows that are not met yet, and the parts that are not built yet, are listed
in `signoff/pending`, which CI prints.

## Running

The main job runs the closed loop at the typical corner (block runs, the settling run and the
ten-cycle transistor run):

    make loop

The tests (pytest on every measurement, and the build of the Verilog-A model):

    make test

Any bench runs alone with `make bench BENCH=ring CORNER=ss_hot`.

## Tools

The project needs ngspice 45 with OSDI, OpenVAF, Python 3.11 with numpy, scipy, control,
matplotlib and pytest, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of
this machine. `signoff run signoff/tavlok.toml` runs every bench at the tt, ss_hot and ff_cold
corners and holds each figure to the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list. CI (`.ci/run`) installs the Python packages, builds the model, runs the tests and then
runs `signoff run` on the configuration.

## Layout

| Folder | Contents |
|---|---|
| blocks/ | One leaf cell a file, and tavlok_pll, the top level |
| benches/ | ngspice decks and bench scripts |
| model/ | Verilog-A oscillator and the behavioural loop |
| tests/ | pytest tests |
| signoff/ | Configuration, the locked limits and the pending list |
| doc/ | Datasheet, design review, design notes, tables and plots |
