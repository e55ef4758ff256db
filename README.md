# Trewur

Trewur is a 2.45 GHz on-off-keyed wake-up receiver macro on IHP SG13G2 for an
always-on monitor chip. It decodes a 500 kb/s Manchester wake-up burst (1 us
chips) at -40 dBm, draws under 70 uW at 1.2 V, and works from 1.08 to 1.32 V and
0 to 70 C. A test mode lets a production tester screen the baseband chain and the
comparator with DC and low-speed digital pins only, without an RF source.

An L-match takes about 12 dB of passive voltage gain from a modelled spiral
inductor ahead of a subthreshold square-law envelope detector with a replica
branch. Two AC-coupled capacitive-feedback stages amplify the detector step by
16, and a continuous-time comparator with hysteresis turns it into chips. A
mirror tree fed by one 1 uA bench current biases every block. In test mode a
MOS-switch injector sinks a current from the detector node under the control of
a SystemVerilog test controller, so the chain sees a step of the same sign as
RF.

```
        pad     match                 detector          amplifier1       amplifier2       comparator
rfin --[pad]--[Cs]--+-- rfg --------[Msig]-- outp ===[A1]=== op1 ===[A2]=== op2 ==[+   ]-- dout
  50 ohm port       |               [Mrep]-- outn ===[A1]=== on1 ===[A2]=== on2 ==[-   ]
                [spiral]              ^
                    |                 |  injector (test_en, inject) sinks I_inj from outp
               vbg (bypassed)         |
iref --> [bias mirror tree] --> vbg, amplifier, comparator and injector bias
clk rst_n test_en start ready delay[4:0] --> [controller] --> inject, done, sout   (samples dout)
```

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | in | RF input, 50 ohm, through the pad |
| iref | in | bias current, 1 uA into the pin |
| test_en | in | test mode, active high (logic level) |
| inject | in | injector control in test mode, from the controller |
| dout | out | recovered chips, rail to rail; held low while ready is low |
| ready | out | high once the start-up hold has released the amplifiers (logic level) |
| vdd, vss | supply | 1.08 to 1.32 V |

## Layout

Every block but the spiral is drawn by the klayout.db scripts in layout/, from
the kit's PCells placed one at a time with every wire drawn. `make layout` builds
the four cells into build/gds and runs the project's rule script on each, and
`make layout-plot` draws the picture below from those GDS files. Each cell is
DRC clean in the kit's KLayout deck and LVS matched to its schematic in its own
signoff configuration.

| Cell | Size (um) | Content |
|---|---|---|
| core | 232.47 x 139.88 | detector, amplifier1, amplifier2, comparator, supply decoupling |
| match | 144.80 x 124.20 | Cs, the trim and the vbg bypass |
| bias | 205.10 x 49.30 | mirror tree, start-up hold and ready |
| injector | 22.00 x 18.30 | source, steering pair and drive |

![The four drawn cells](doc/layout.png)

The spiral stays a model (spiral/), placed beside the match's rfg pin. The
Layout note in doc/notes gives the floorplans, the matching as drawn, the port
tables and the matched-pair capacitances of the extracted core.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone on
2026-12-26 at commit eaaa0c0, which ended green in 27 min 56 s. Its benches
simulated Magic's extractions of the core, the match, the bias tree and the
injector with the fingers merged (doc/notes, Layout), and the spiral model.
signoff labels the rows of signoff/trewur.toml "met on the schematic" because
that configuration lists the spiral, which has no layout, as a cell; the rows of
the four drawn cells' own configurations are judged on the layout. The trip rows
give the range over 30 mismatch samples at each corner, with the comparator's
rising delay, read on each sample's own step, taken off the trip read on the
ramp. A row is met when every corner and sample is inside its limit. The source
column gives E for a bench on the extractions, M for the real-number model with
the parameters that the block benches (on the same extractions) measured in the
same run, and L for the controller's own testbench and flow, which no analog
corner bears on. doc/datasheet.rst gives the receiver's characteristics in full.

In that run all five configurations ended SIGNOFF PASS, and signoff/pending
held no row.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| S11 from 2.400 to 2.4835 GHz (dB) | at most -8 | -16.1 | -9.6 | -10.6 | E | met |
| chip errors, 12-chip burst at -40 dBm | 0 | 0 | 0 | 0 | E | met |
| first data edge after the RF edge (ns) | at most 400 | 128 | 134 | 133 | E | met |
| pulse-width distortion (% of a chip) | at most 20 | 12.6 | 13.1 | 9.6 | E | met |
| step at the comparator over rms noise (estimate) | at least 6 | 50.0 | 55.0 | 33.5 | E | met |
| receive power (uW) | at most 70 (stretch 35) | 30.3 | | | E | met, stretch met |
| comparator trip over rms noise | at least 3 | 14.2 to 18.4 | 16.6 to 20.9 | | E | met |
| comparator trip over half the step | at most 1 | 0.52 to 0.69 | 0.53 to 0.68 | | E | met |
| test mode bit errors, 127 bits | 0 | 0 | 0 | 0 | E | met |
| test mode bits compared | at least 127 | 127 | 127 | 127 | E | met |
| injected step over the RF step (dB) | -3 to 3 | -1.72 | -0.30 | -0.81 | E | met |
| phase margin, amplifier1 (deg) | at least 60 | 101.1 | 101.3 | 101.4 | E | met |
| phase margin, amplifier2 (deg) | at least 60 | 97.8 | 96.8 | 99.5 | E | met |
| start-up settling (us) | at most 1000 | 496.2 | 697.4 | 433.4 | E | met |
| core step over noise, signoff/core.toml | at least 6 | 55.0 | 63.2 | 35.3 | E | met |
| S11, signoff/match.toml (dB) | at most -8 | -16.1 | -9.6 | -10.6 | E | met |
| start-up settling, signoff/bias.toml (us) | at most 1000 | 496.2 | 697.4 | 433.4 | E | met |
| injected step over the RF step, signoff/injector.toml (dB) | -3 to 3 | -1.72 | -0.30 | -0.81 | E | met |
| model step against the transistors (dB) | -1.5 to 1.5 | -0.17 | -0.19 | -0.13 | M | met |
| the same at -45 and -35 dBm, printed (dB) | | -0.08, -0.43 | -0.07, -0.30 | 0.07, -0.18 | M | |
| long-burst margin over the rising trip, RF (mV) | at least 0 (own row) | 69.4 | 76.8 | 45.3 | M | met |
| long-burst margin over the rising trip, test mode (mV) | at least 0 (own row) | 47.2 | 74.8 | 35.7 | M | met |
| -50 dBm, 1000 chips, bit error rate | stretch 1e-3 | 1 | 1 | 1 | M | stretch missed |
| controller testbench and reset test, failures | 0 | 0 | | | L | met |
| controller routing and antenna violations | 0 | 0 | | | L | met |
| controller slack, slow and fast, 5% derate (ns) | at least 0 | setup 9.71 and 9.88, hold 0.286 and 0.118 | | | L | met |

The noise is integrated from .noise over 10 kHz to 2 MHz at the comparator
input, so step over noise is an estimate. The stability rows come from the
closed-loop response of each stage with its real loads, checked against an
explicit loop break on the schematic (doc/notes, Amplifier stability). The
crossings of process, passives, supply and temperature that the ranges allow,
the long-burst margin, the early start, the static trip and the noise budget by
device are runs outside CI, recorded in doc/notes and doc/design_review.rst.

The model takes every parameter from a testbench of its own block at the same
corner (doc/notes, Model): the match gain at rfg, the detector's square law
against the rfg amplitude, each stage's gain, corners, restore law and output
limit, and the comparator's trips and delays. Its step at the comparator is
then compared with a separate run of the whole receiver from which no
parameter is taken, at -40 dBm for the row and at -45 and -35 dBm beside it.

## Set-up

Two commands do all the set-up on a fresh machine of the project's kind and
then run the work. The first builds the receiver, draws and extracts its cells
and sends a four-chip -40 dBm burst (1 0 0 1) through the whole receiver at the
typical corner on the extractions. It prints the chips sent and decoded, the
first data edge after the RF edge, the step at the comparator over the rms
noise, and writes build/demo/demo.png of the detector output, the comparator
input and dout. Once the project is built it took 3 min 7 s of wall time
(make demo on 2026-12-26 at commit b81e171, which printed 0 chip errors, a first
edge 127.9 ns after the RF edge and a step over noise of 53.5). The second
builds everything from source and runs the project's tests.

```
make demo
make test
```

Both create a Python environment in build/venv from requirements.txt, generate
the spiral model and build the controller's d_cosim library with Verilator.
They need these tools of the machine image: ngspice 45 with its vlnggen script,
Verilator, Icarus Verilog 13 (the model and the logic testbench), OpenROAD,
Yosys and OpenROAD-flow-scripts in $FLOW_HOME (the controller's flow), the IHP
SG13G2 kit under $PDK_ROOT, the Python with KLayout's module that the kit's
PCells run in ($PYTHON_EXE, /opt/eda/bin/python3 by default), and the `signoff`
command, which also runs Magic for the extraction.
`bash .ci/run` is what CI runs: the tests, then `signoff run` on every
configuration in signoff/, then the list of open items.

## Sign-off

The project is signed off by `signoff`, a tool that the project needs and does
not contain. `signoff run signoff/trewur.toml` runs every bench of the receiver at
the three corners and the mismatch samples, and holds each figure to the
specification's limits, which are copied unchanged into signoff/trewur.limits.toml.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, the one list of
rows and parts that are not met or not built yet.

Every analog bench simulates the extractions of the drawn cells, and only the
spiral stays a model. `make pex` extracts the four cells with Magic, merges the
fingers back into multi-finger devices (see doc/notes, Layout) and prints the
matched-pair table of the core. Five configurations are signed off:

| Configuration | What it judges |
|---|---|
| signoff/trewur.toml | every bench of the receiver at the three corners with the mismatch samples, the model bench, the controller's logic testbench and flow, and two planted faults |
| signoff/core.toml | the core's DRC and LVS, and the step over noise of the extracted core alone, driven through the extracted match and biased by the extracted bias tree, with one planted layout fault |
| signoff/match.toml | the match's DRC and LVS, and the match bench's S11 with every drawn cell extracted, with one planted fault |
| signoff/bias.toml | the bias tree's DRC and LVS, and the startup bench with every drawn cell extracted |
| signoff/injector.toml | the injector's DRC and LVS, and the inject bench's step with every drawn cell extracted, with one planted layout fault |

Each includes its locked limits file. The five planted faults are patches in
tests/faults that signoff applies to a copy of the project: an undersized series
capacitor in the match and a halved injector source, drawn so that LVS still
matches (caught by the match bench's S11 in signoff/match.toml and by the
model's test-mode long burst in signoff/trewur.toml), a swapped Manchester
polarity in the controller (its logic testbench, in signoff/trewur.toml), and
the core's crossed inputs and the injector's swapped steering pair (LVS in
signoff/core.toml and signoff/injector.toml). signoff runs the faults of a
configuration side by side and shares its cores among them, so
signoff/trewur.toml keeps only the two faults that need its own benches.

| Corner | MOS | Passives | vdd | Temperature |
|---|---|---|---|---|
| tt | tt | typical | 1.2 V | 27 C |
| ss_cold | ss | wcs | 1.08 V | 0 C |
| ff_hot | ff | bcs | 1.32 V | 70 C |

## Repository

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit a block, the drawn core and the top level receiver |
| layout | the klayout.db scripts that draw the core, match, bias tree and injector, the rule script, the port and plot scripts and the extraction configuration |
| spiral | the spiral model generator, its input and its generated model |
| benches | ngspice testbenches, one a figure group, and the model's block testbenches (benches/blocks) |
| scripts | measurement scripts that the benches run after ngspice, the extraction's finger merge, the logic testbench's runner and the datasheet's plots |
| model | the real-number model of the receiver, its bench, the block benches' runner and the parameter file at tt |
| flow | the controller's configuration, constraints and script for the kit's stock OpenROAD flow |
| runs | configurations, decks and scripts of the demo and of the runs kept outside CI (make loop-break, crossings, long-burst, early-start, static-trip, noise-budget) |
| rtl | the test controller, its d_cosim wrapper, and its testbench around the model and reset test (rtl/tb) |
| signoff | the sign-off configuration, the locked limits and the open items |
| tests | tests of the measurement scripts, the spiral generator, the model's parameters, the logic runner and the flow script, and the planted faults |
| doc | the datasheet and its plots, design review, design notes and failures met, and the layout plot |
