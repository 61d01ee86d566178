# duclay

duclay draws matched analog primitives in IHP SG13G2 from the 1.2 V devices `sg13_lv_nmos` and `sg13_lv_pmos`, and builds blocks from them. A pair is drawn as one centroid with its dummies, so the matching we size for in the schematic survives layout. The first block is a StrongARM sense amplifier with an SR latch and a 5-bit signed offset trim, the latch of a zero-crossing sampler in a dual-slope quantizer.

Sizing and layout are Python. laygo2 places device rows on a grid built from the kit's rule values and routes between them, and klayout.db draws what laygo2 can't express (shared-diffusion fingers, closed guard rings). Every cell writes a report that names the placer of each primitive.

## Setting up and testing

On a fresh machine these two commands do everything:

```
make
make test
```

`make` creates `.venv`, installs the Python packages and builds every layout, netlist, report and intent file into `build/`. `make test` runs pytest, then the own layout check on every built cell (`make check`: dummies, guard rings, the finger pattern of every pair and the twin nets, on the GDS and the intent file), then the whole sign-off on every configuration, then prints the extracted capacitance of the twin nets and of the capacitance budget's nets in the core, the trim arrays and the block against their shares (`make twin-caps`), then holds the Pelgrom estimate of the block's offset against the sign-off Monte Carlo (`make offset-check`), and prints the open items of `signoff/pending`.

A whole `.ci/run` on a clean clone of commit 1217804, held to two cores with `taskset`, took 21.6 minutes and 40.2 CPU minutes, of which the spec part of the block's sign-off took 18.9 minutes (2026-12-22). The lost-decision bench takes about 3.6 CPU minutes of it over the seven corners (user time of `signoff sim signoff/strongarm.toml lost`, same day). The machines are shared, so a busy one takes longer. CI must end within 60 minutes on two cores.

One clock period of the extracted block takes 0.82 CPU seconds at tt and 0.91 at ss_cold in ngspice on one thread (`set num_threads=1`, pinned to an idle core): the energy bench's deck on the extraction of the sign-off run of 2026-12-22, run to two and to six periods, the difference in user time over four periods. ngspice otherwise takes two threads for these decks.

## Tools

The project needs these on the machine:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification table over corners |
| Magic, Netgen, KLayout, ngspice | called by `signoff` |
| IHP SG13G2 under `$PDK_ROOT` | layers, rule values and device models, read at run time |
| Python 3.11 or newer | the library; `make` installs laygo2, klayout, numpy, scipy, jinja2, PyYAML, matplotlib (laygo2 imports it) and pytest into `.venv` |

Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on `signoff/pending`, and nothing is released while that list holds a row.

## Cells

| Cell | What it is |
|---|---|
| `ccpair_w0p5f8` | common-centroid nmos pair, 8 fingers of 0.5 um by 0.13 um per device in two-finger units, inside a substrate ring |
| `ccpair_w2f8` | the same with 8 fingers of 2 um by 0.3 um |
| `taprow_p` | substrate tap row under the nmos row whose body it ties |
| `taprow_n` | n-well tap row under the pmos row whose body it ties |
| `subring` | substrate guard ring around an nmos row |
| `cmirror_1to1` | nmos current mirror 1:1, 4 reference and 4 output fingers of 1 um by 0.5 um in one row, inside a substrate ring |
| `cmirror_1to2` | the same at 1:2, with 2 reference and 4 output fingers |
| `nwring` | n-well guard ring around a pmos row |
| `xcpair_n`, `xcpair_p` | cross-coupled nmos and pmos pairs at the StrongARM's M3/M4 and M5/M6 sizes, 2 fingers of 0.75 um per device, mirrored about the cell axis, inside a substrate or n-well ring; the nmos pair's dummies sit across a diffusion break on VSS |
| `trimarray_p`, `trimarray_q` | the trim arrays on INTP and INTQ, 0.15 um by 0.42 um nmos units folded into five rows with their gates on poly straps, every bit centred on the array in both directions, inside a substrate ring; `trimarray_p_w0p3l0p3` is the same at 0.3 um by 0.3 um units |
| `srlatch`, `trimdrivers` | the SR output latch (isolating inverters, second inverters, the pull-ups and pull-downs of Q and QB, a holding pair), and the plate drivers of the trim arrays, as gate strips between tap strips; fingers under 0.3 um on dogbone diffusion |
| `strongarm_core` | M0 to M10 of the StrongARM at the sizes of `duclay.sizing`, laid out whole from the primitives |
| `strongarm_core_pair20` | the same core with 20 um input devices (32 fingers of 0.625 um), a 2 x 8 um tail and 3 um latch devices, so that a pair wider than the tail row is signed off too |
| `ccpair_w0p3f8`, `ccpair_w0p995f8`, `ccpair_w2l1f8`, `ccpair_w5f16`, `taprow_n_w0p995`, `xcpair_n_w2f4`, `xcpair_p_w0p5l0p3f1` | sizes at the edges of the generators (the narrowest contacted finger, width and length off the 10 nm grid, a 1 um gate, 16 wide fingers, a single finger with a longer gate), signed off for DRC, LVS and extraction |

The pair's ports are `DA DB GA GB S VSS`: drains, gates, the shared source and the substrate. The top row holds two-finger units (S D S) placed ABBA, `ddAABBBBAAdd`, and the bottom row is the same row turned by 180 degrees with A and B swapped, so both devices share one centroid, the wiring is point-symmetric, and every row ends on the shared source, which its dummies share.

The cross-coupled pair's ports are `DA DB SA SB` and its body rail. Device A sits left of the axis with its gate on DB, and B is its mirror image with its gate on DA.

The core's ports are `CLK INP INN INTP INTQ OUTP OUTN VDD VSS`. Its layout is described in `doc/strongarm.rst`.

The mirror's ports are `IREF IOUT VSS`. The reference is diode-connected on IREF, and the ratio is set by the finger counts. `cmirror_1to1` holds `ddOORRRROOdd` and `cmirror_1to2` holds `ddOORROOdd`, so in both the reference and the output share a centroid at the row centre.

## The StrongARM block

`strongarm` is the sense amplifier with its SR latch and offset trim. Its schematic is generated from `duclay/templates/strongarm.spice.j2` with the sizes from `duclay.sizing`, and written to `build/netlist/strongarm.spice` (the schematic before layout, for the study decks and unit tests). The block is laid out whole (`build/gds/strongarm.gds`, with its LEF in `build/lef/strongarm.lef`): the core, both trim arrays, the plate drivers and the SR latch. `signoff/strongarm.toml` judges its DRC, LVS (against `build/netlist/strongarm_layout.spice`, which lists the rows' dummies), extraction and LEF, and runs every bench on the extracted block. It does not yet meet the trim range, decision time and energy rows there; `doc/strongarm.rst` (Results) gives the figures and `signoff/pending` lists them.

| Port | Direction | Description |
|---|---|---|
| CLK | input | evaluate while high, reset while low |
| INP, INN | input | differential input, common mode 0.7 V; the figures hold for ideal voltage sources at VCM, and a source impedance, such as the 5 kOhm of the kickback row, slows the decision and lowers the trim range |
| Q, QB | output | decision, Q high when INP > INN after trim |
| TRIM4 to TRIM0 | input | two's complement trim code TRIM[4:0], static during operation |
| TRIMH | input | half-step trim bit, kept at the value the calibration finds |
| TRIMQ | input | quarter-step trim bit, kept at the value the calibration finds |
| VDD, VSS | supply | 1.2 V nominal |

The outputs of the StrongARM core drive the SR latch through two inverters, so that the latch state does not load one output more than the other. The falling output's inverter pulls the other side's output down directly and its own side's up through a second inverter, and a weak holding pair keeps Q and QB while CLK is low. Q follows every decision of the lost-decision bench at every corner, with ideal inputs and over 1.08 to 1.32 V and -40 to 125 C. At ss_cold Q keeps its last value for inputs 2 mV or less from the trip point, and behind 5 kOhm per input for 3 mV or less, because the core's outputs are still less than about 0.35 V apart when CLK falls; with mismatch, one of 40 samples at ss_cold also keeps it at 3 mV with ideal inputs (`doc/strongarm.rst`, SR latch). `doc/trim_study.rst` gives the trim step over the corners.

## Sign-off configurations

| File | Holds |
|---|---|
| `signoff/primitives.toml` | the cells above with DRC, LVS, extraction, the systematic offset of each extracted pair, the current ratio error of each extracted mirror, and the planted fault of a cross-coupled gate on the wrong drain, which LVS must catch |
| `signoff/strongarm.toml` | the block layout with the locked specification, its benches run on the capacitance-only extraction; the offset and trim benches (`benches/offset.sp`, `benches/trim.sp`) find trip points by bisection, deciding each trial by the sign of OUTP - OUTN, and `benches/trip.py` reads their searches; the energy bench (`benches/energy.sp`) drives CLK through a CMOS inverter, and `benches/energy.py` charges the block with the supply's energy and the driver's draw less that of an unloaded twin; the lost-decision bench (`benches/lost.sp`, read by `benches/lost.py`) alternates the input about the trip point at 30, 10, 5 and 3 mV and counts the periods whose Q or QB ends on the wrong side of half supply, with CLK from the bench source and from the energy bench's driver, for the own row `lost_decisions`, and prints the same count behind 5 kOhm per input beside it; the planted faults of the own layout check (a deleted dummy, an opened ring, two swapped input-pair fingers, a floating dummy gate and a floating finger diffusion), which `make check` must catch |
| `signoff/corners.toml`, `signoff/strongarm.limits.toml` | the locked kit, corners and limits, copied unchanged |

More on the design is in `doc/`.
