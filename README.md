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

RESULTS_TABLE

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
