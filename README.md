# Tavlok

Tavlok is a clock PLL for one tile of an AI accelerator. It multiplies a 250 MHz reference by an
even N from 8 to 16, giving 2.0 to 4.0 GHz in 500 MHz steps, on ASAP7 FinFETs at 0.7 V ±5 % from
0 to 100 °C. Each DVFS step changes N and relocks from a band code that calibration stored for it.
The loop is an integer-N charge-pump PLL whose pump steers fixed UP and DN currents between the
loop filter and a dummy branch held at the C1 node by a unity-gain buffer. Every analog block is
hand-written SPICE on the kit's transistors. This is a pre-layout design on predictive models.

A DVFS step presets Vctrl at the tap of a 32-tap ladder that calibration read for the new N
through a clocked comparator, and tracking keeps every stored tap on its lock voltage as
temperature and supply move. In running mode the tile clock runs through the step and stays
within 1 % of the larger of its old and new frequencies over each reference cycle. In gated mode
a clock gate in the buffer's clk chain stops the tile clock from the request until lock.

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

Every figure is from a schematic simulation with estimated wire loads (0.15 fF on each local
net), made by one run of `.ci/run` on a clean clone of commit 4b88706, which runs
`signoff run signoff/tavlok.toml` at tt (0.70 V, 25 °C), ss_hot (0.665 V, 100 °C) and ff_cold
(0.735 V, 0 °C). The loop bench closes the loop on transistors at N = 16 and N = 8. The model
bench measures the blocks at the corner, fits the behavioural loop to them, and runs it around
the control logic's own RTL through every calibration, DVFS step in both modes and wake. Power
is judged at tt only. Limits in brackets are the project's own rows beyond the specification.
The pump's rows are from its benches on commit cf0955d, whose replica amplifier holds the
mismatch run at every corner, and their Run column says so.

| Figure | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Locked at N = 16 and N = 8 | 1 | 1, 1 | 1, 1 | 1, 1 | loop bench |
| Static phase error at N = 16 (ps) | ≤ 20 | 2.82 | 2.74 | 2.48 | loop bench, settling run |
| Static phase error at N = 8 (ps) | [≤ 20] | 3.03 | 2.92 | 2.63 | loop bench, settling run |
| Power at 4 GHz (mW) | ≤ 12 at tt [≤ 1.0 at tt] | 0.969 |  |  | loop bench, ten-cycle run |
| Model against transistors, 100 ps step (% of step) | ≤ 20 | 2.04 | 2.14 | 2.27 | loop bench |
| Noise budget's loop against transistors (% of step) | ≤ 20 | 1.81 | 1.75 | 1.95 | loop bench |
| Loop bandwidth over the five N (MHz) | 6 to 20 | 13.2 to 13.7 | 13.7 to 14.5 | 13.0 to 13.9 | model bench |
| Phase margin, worst N (deg) | ≥ 50 [≥ 57.5] | 65.8 | 64.5 | 64.4 | model bench |
| Reference spur at 4 GHz (dBc) | ≤ -32 | -63.3 | -65.7 | -63.0 | model bench |
| Relock, worst of 20 DVFS steps (us) | ≤ 1 | 0.235 | 0.255 | 0.187 | model bench |
| Relock after 0 to 100 C drift (us) | ≤ 1 | 0.275 | 0.323 | 0.203 | model bench |
| Relock from codes stored at the other supply end (us) | ≤ 1 | 0.263 | 0.355 | 0.199 | model bench |
| Lock asserted after n_req, running and gated mode (us) (model, with the wide flags set 100 ps past the reset; the transistor PFD flags smaller errors, so lock and, in gated mode, clk_en can come later) | ≤ 1 [≤ 1] | 0.640, 0.640 | 0.612, 0.620 | 0.640, 0.640 | model bench |
| Peak f over each reference cycle over the larger target, running steps | [≤ 1.01] | 1.00643 | 1.00523 | 1.00565 | model bench |
| Relock from the tracked taps after drift and after a supply move (us) | [≤ 0.5] | 0.275, 0.263 | 0.323, 0.355 | 0.203, 0.199 | model bench |
| Stored tap against the nearest tap after both moves (taps) | [≤ 1] | 1 | 1 | 1 | model bench |
| Sideband from the comparator's kickback at 4 GHz (dBc) | [≤ -60] | -63.9 | -64.3 | -64.8 | model bench |
| Wake to lock, and after 0 to 100 C drift asleep (us) | [≤ 1.5] | 0.904, 0.940 | 0.876, 0.940 | 0.896, 0.912 | model bench |
| Calibration misses | 0 | 0 | 0 | 0 | model bench |
| Random jitter, 1 to 125 MHz, estimate (ps) | ≤ 5 at tt [≤ 2.0 at tt, ≤ 2.5] | 1.39 | 1.63 | 1.21 | model bench, noise budget |
| Figure of merit, jitter and the loop's power (dB) | [≤ -234 at tt] | -237.2 |  |  | model and loop benches |
| Lowest frequency, band 0 (GHz) | ≤ 2 [≤ 1.7 at ff_cold] | 1.16 | 0.852 | 1.67 | ring bench |
| Highest frequency, band 15 (GHz) | ≥ 4 [≥ 4.6 at ss_hot] | 6.38 | 4.75 | 8.44 | ring bench |
| Band overlap (% of a step) | ≥ 20 | 100 | 65.5 | 131 | ring bench |
| Ring gain kv (per V) | 0.8 to 2.2 | 1.45 to 1.93 | 1.24 to 1.72 | 1.49 to 2.01 | ring bench |
| Ring shift, 0.665 to 0.735 V (%) | ≤ 2 | 1.13 | 1.49 | 0.960 | ring bench |
| Ring shift, 0 to 100 C (%) | ≤ 3 | 1.64 | 1.53 | 1.90 | ring bench |
| Reach margin each side of 0.35 V (%) | ≥ 0 | 3.27 | 0.604 | 4.71 | ring bench |
| Ring power at 4 GHz (mW) | ≤ 2.5 at tt | 0.564 |  |  | ring bench |
| clk duty cycle (%) | 45 to 55 | 50.4 to 50.7 | 50.3 to 50.6 | 50.2 to 50.8 | ring bench |
| Buffer power at 4 GHz (uW) | ≤ 1000 | 60.3 | 52.8 | 71.4 | buffer bench |
| Ring to ckdiv delay (ps) | ≤ 100 | 12.6 | 17.1 | 9.24 | buffer bench |
| clk edge, 20 to 80 % (ps) | ≤ 25 | 14.0 | 20.6 | 10.2 | buffer bench |
| Delay added by the clock gate (ps) | [≤ 10] | 2.22 | 2.67 | 1.91 | buffer bench |
| clk pulses in a gated step, and short pulses after lock | [0 and 0] | 0, 0 | 0, 0 | 0, 0 | gated bench |
| UP/DN mismatch, 0.25 to 0.45 V (%) | ≤ 5 | 0.00517 | 0.0267 | 0.00210 | pump bench, cf0955d |
| UP/DN mismatch, worst of 20 seeds (%) | ≤ 5 [≤ 4.25] | 1.66 | 1.58 | 1.80 | pump_mismatch bench, cf0955d |
| Pump over bias current | ≤ 8 | 5.47 | 5.28 | 5.66 | pump bench, cf0955d |
| Static phase offset, 0.25 to 0.45 V (ps) | ≤ 10 | 2.20 | 2.86 | 1.92 | offset bench, cf0955d |
| PFD reset width (ps) | 40 to 80 | 53.1 to 53.1 | 70.8 to 70.8 | 43.6 to 43.6 | pfd bench |
| vpre error sinking 50 uA (mV) | ≤ 5 | 1.14 | 1.59 | 0.948 | bias bench |
| vpre error sourcing 50 uA (mV) | ≤ 5 | 0.816 | 1.21 | 0.654 | bias bench |
| vpre error over the 32 taps, with no load and under 50 uA (mV) | [≤ 3] | 1.16 | 1.64 | 0.967 | bias bench |
| Taps of vsel that miss their own tap | [0] | 0 | 0 | 0 | bias bench |
| Bias settling after en (ns) | ≤ 256 | 66.6 | 110 | 41.7 | bias bench |
| Bias power (mW) | ≤ 0.2 | 0.110 | 0.102 | 0.143 | bias bench |
| Comparator offset, 3 x worst of 20 seeds (mV) | [≤ 3 at tt] | 2.38 |  |  | vcomp_mismatch bench |
| Comparator kickback into vctrl (mV) | [≤ 0.1] | 0.0332 | 0.0159 | 0.0661 | vcomp bench |
| Preset error after 16 cycles, from 0.45 V (mV) | ≤ 5 | 0.195 | 1.76 | 0.0104 | filter bench |
| Vctrl to vpre at release (mV) | ≤ 5 | 0.144 | 1.02 | 0.00100 | sequence bench |
| Vctrl drift over a trial (mV) | ≤ 2 | 0.466 | 0.390 | 0.562 | sequence bench |
| Start-up, en to Vctrl on vpre (ns) | ≤ 256 | 51.7 | 58.9 | 37.0 | sequence bench |
| Divider miscounts, band 15, Vctrl at vdd | 0 | 0 | 0 | 0 | divider bench |
| Divider miscounts on the logic's own codes, 20 DVFS steps | 0 | 0 | 0 | 0 | divider_logic bench |
| Logic bench failures | 0 | 0 |  |  | logic bench |
| Unknown outputs after reset | 0 | 0 |  |  | logic bench |
| Route violations of tavlok_ctrl | 0 | 0 |  |  | flow bench |
| Setup slack, slow and fast corners (ns) | ≥ 0 | 0.0845 |  |  | flow bench |
| Hold slack, slow and fast corners (ns) | ≥ 0 | 0.0196 |  |  | flow bench |

The loop bench took 1,287 to 1,762 CPU seconds a corner and the model bench 761 to 1,024 s in
that run. Each ngspice run of the benches holds one of eight machine-wide slots, so benches side
by side share the cores one run a core. Random jitter is an estimate from
the ring's simulated impulse sensitivity and the devices' .noise spectra, because ngspice devices
are silent in transient. It counts the PFD, the dividers and the reference (a floor of
-150 dBc/Hz that the IP requires of its reference). The ring's supply pushing, from the held
ring and the gate drive of the bank's switches, gives 0.20 ps of jitter per mV rms of white
supply noise from 1 to 125 MHz at tt (0.46 ps at ss_hot), and a 5 mV tone at 5.6 MHz makes a
-31.4 dBc spur at 4 GHz (-24.9 dBc at 8.9 MHz at ss_hot). The tuning curves, the lock transient
and the phase noise by source at tt in `doc/plots/` are drawn by `make plots` from the run named
on each plot, and the DVFS plot shows the step with the largest gap between lock voltages in
each mode (model bench at tt in the same run).

`make crossings` runs each block's shortest bench at slow and cold, fast and hot at 0.665 V and
with the resistors and capacitors against the transistors (doc/crossings.rst, rerun at d03269b,
with the pump, offset and sequence benches at 2290b13). 139 of its 143 rows are met. The four
misses are the ring's with R and C against the transistors, which stand in `signoff/pending` as
ring_passives. `make wires` runs every bench at doubled wire loads (doc/wire_margins.rst, at
f857d2e against the clean-clone CI run of f1f2704): all 175 rows are met, and power_quiet at tt
keeps the least margin, 0.982 mW against 1.0 mW. The flow bench takes the control logic through
the stock asap7 OpenROAD flow and times it at the slow and fast corners with a 5 % derate.

The run of 4b88706 took 53.5 minutes on this machine, more than the 45 minutes that CI aims at:
501 tests passed in 51 s, the spec stage met all 96 items at every corner in 2,083 s, including
the project's own rows beyond the specification, and the faults stage caught all six planted
faults in 1,039 s, so signoff ended with SIGNOFF PASS. The spec stage is bound by about 14,700
CPU seconds of simulation, and the faults stage by fault_filter, whose three model runs signoff
makes one after another (doc/design_notes.rst, "CI past 45 minutes"). `signoff/pending` lists
the project's own open items (doc/datasheet.rst, Open items), and CI prints that list.

## Running

The main job runs the closed loop at the typical corner (block runs, the settling run and the
ten-cycle transistor run):

    make loop

The tests (pytest on every measurement, and the build of the Verilog-A model):

    make test

Both targets install the pinned Python packages of `requirements.txt` with pip into whichever
Python runs `make`, so an active virtual environment keeps them apart from the system's.

Any bench runs alone with `make bench BENCH=ring CORNER=ss_hot`. The long sweeps outside CI
have their own targets: `make crossings` (each block's shortest bench at the four crossings),
`make wires` (every bench at doubled wire loads, against a clean-clone run's values.csv),
`make flow` (tavlok_ctrl through OpenROAD, about 1,100 CPU seconds), and `make plots` and
`make results` (the datasheet's plots and its table of every row at each corner, from a signoff
build folder named by `RUN_BUILD` and the run named by `RUN_NAME`).

## Tools

The project needs ngspice 45 with OSDI and XSPICE d_cosim, OpenVAF, Icarus Verilog 13 (iverilog
and vvp, for the logic bench and for the control logic inside the model), Python 3.11 with
the packages pinned in `requirements.txt` (numpy, scipy, control, matplotlib and pytest), the ASAP7 kit under `$PDK_ROOT`,
OpenROAD-flow-scripts under `$FLOW_HOME` with its asap7 platform, Yosys with read_slang built
in, OpenROAD, and `signoff`, the sign-off command of this machine. `signoff run
signoff/tavlok.toml` runs every bench at the tt, ss_hot and ff_cold
corners and holds each figure to the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list. CI (`.ci/run`) makes a fresh Python environment, runs `make test` in it as above (which
installs the packages and builds the model), and then runs `signoff run` on the configuration
with the same environment.

## Layout

| Folder | Contents |
|---|---|
| blocks/ | One leaf cell a file, and tavlok_pll, the top level |
| benches/ | ngspice decks, bench scripts and the logic's testbenches |
| model/ | Verilog-A oscillator and divided phase, the behavioural loop and its fits |
| rtl/ | tavlok_ctrl, the control logic, in SystemVerilog |
| tests/ | pytest tests, and the planted faults that signoff applies to a copy |
| signoff/ | Configuration, the locked limits and the pending list |
| doc/ | Datasheet, design review, design notes, tables and plots |
