# dovik

dovik is a SKY130 standard-cell library that runs at 0.5 V on a 12-track row (4.08 um high, 0.46 um site `dovik_12t`), together with the Python flow that draws its cells, extracts them, characterises them and tunes their transistor widths after layout. The cells use `sky130_fd_pr__nfet_01v8_lvt` and `sky130_fd_pr__pfet_01v8` at L = 0.15 um, and every figure we score comes from an extracted layout that is clean in DRC and LVS.

## Getting started

On a fresh machine with the tools below, from the root of a clone:

```sh
make lib     # builds, extracts and characterises every cell, builds the block and the kit's, writes the docs, copies the views to lib/
make test    # the same build with the study, the margins and the block, then pytest beside signoff run signoff/dovik.toml
```

Both create the virtual environment `.venv` in the clone on first use and keep pip's cache inside it, so an empty HOME is enough. CI runs `.ci/run`, which calls `make test` and prints `signoff/pending`.

Sign-off is the machine's `signoff` command (see `signoff help`). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails is listed in `signoff/pending`, with its reason, and is not met yet.

## The row and the cells

Every cell sits on one template, held in `dovik/layout/template.py`. The rule values the generator uses are in `dovik/layout/rules.py` under the kit's rule names.

| Item | Value |
|---|---|
| Height | 4.08 um, 12 horizontal tracks of 0.34 um at y = 0.17 + 0.34 j |
| Site | `dovik_12t`, 0.46 um wide, vertical li1 tracks at x = 0.23 + 0.46 i |
| Rails | met1 0.48 um wide on li1 0.17 um wide, both centred on the bottom (VGND) and top (VPWR) edges |
| N-well and implant edge | y = 1.83 um, nsdm and lvtn below, psdm and n-well above |
| nfet band | diffusion from y = 0.29 to 1.36 um |
| Poly contact row | licon from y = 1.55 to 1.72 um, with one npc strip across the cell |
| pfet band | diffusion from y = 2.01 to 3.79 um |
| Taps | none in logic cells; `dovik__tap_1` ties the n-well to VPWR and the substrate to VGND |

The generator (`dovik/layout/generator.py`) reads a cell description from `cells/`, finds a gate order that both networks can follow on one strip of diffusion each, and places the gates 0.43 um apart where a contact sits between them, 0.36 um apart where none does and 0.48 um apart where the finger width steps. Each input gets one poly pad in the contact row, and its li1 pin covers a track crossing at y = 1.53 um. The output crosses the gap on li1 beside or between the pads. Pads keep 0.48 um from each other and 0.42 um from another input's gate line, so four gates 0.43 um apart cannot hold their pads, and the generator widens one gate pitch by the shortfall (0.43 to 0.46 um in aoi22_1 and oai22_1). Where no li1 bar fits between the pads, the output crosses on met1 instead: an mcon on its li1 in the nfet row, met1 over the contact row, and an mcon on its li1 in the pfet row, with a short jog along the pfet band where the drain sits elsewhere. The met1 keeps 0.40 um from the track of every input pin, so the router's via can land on each pin. Nets that appear in several columns of a band are joined by li1 straps, either between the diffusion and the gap or between the diffusion and the rail. A cell with more than one stage, such as buf_2, describes each inner stage with `stage(net, pulldown, pullup)`. The inner net crosses the gap on an li1 bar like the output, and the li1 of its poly pad runs along the pad row to that bar, so the drains that drive it and the gates it drives meet in the gap. Everything is searched in a fixed order, so the same description always gives the same layout.

The rails and their mcons are centred on the cell edges, as in the kit's cells, so that a row and the flipped row above or below it share them. For that reason signoff measures each cell's drawn height as 4.56 um, and the rows `height_*` of the specification stay open under a `tool:` row in `signoff/pending`. The boundary, areaid.standardc and LEF SIZE are 4.08 um.

The widths below are those `python -m dovik.build` prints, and the areas are the `area_um2` figures of `signoff run signoff/dovik.toml`. The kit's cells are 2.72 um high, so at the same width ours take 1.5 times the area.

| Cell | Function | Sites | Area (um2) | Nearest sky130_fd_sc_hd cell | Its sites | Its area (um2) |
|---|---|---|---|---|---|---|
| `dovik__inv_1` | Y = !A | 3 | 5.630 | inv_1 | 3 | 3.754 |
| `dovik__nand2_1` | Y = !(A & B) | 3 | 5.630 | nand2_1 | 3 | 3.754 |
| `dovik__nor2_1` | Y = !(A \| B) | 3 | 5.630 | nor2_1 | 3 | 3.754 |
| `dovik__aoi21_1` | Y = !((A1 & A2) \| B1) | 4 | 7.507 | a21oi_1 | 4 | 5.005 |
| `dovik__oai21_1` | Y = !((A1 \| A2) & B1) | 4 | 7.507 | o21ai_1 | 4 | 5.005 |
| `dovik__nand3_1` | Y = !(A & B & C) | 4 | 7.507 | nand3_1 | 4 | 5.005 |
| `dovik__nor3_1` | Y = !(A \| B \| C) | 4 | 7.507 | nor3_1 | 4 | 5.005 |
| `dovik__aoi22_1` | Y = !((A1 & A2) \| (B1 & B2)) | 5 | 9.384 | a22oi_1 | 6 | 7.507 |
| `dovik__oai22_1` | Y = !((A1 \| A2) & (B1 \| B2)) | 5 | 9.384 | o22ai_1 | 5 | 6.256 |
| `dovik__inv_4` | Y = !A | 5 | 9.384 | inv_4 | 5 | 6.256 |
| `dovik__buf_2` | X = A | 4 | 7.507 | buf_2 | 4 | 5.005 |
| `dovik__tap_1` | well and substrate tap | 1 | 1.877 | tapvpwrvgnd_1 | 1 | 1.251 |
| `dovik__tie_1` | HI = 1, LO = 0 | 3 | 5.630 | conb_1 | 3 | 3.754 |
| `dovik__fill_1`, `_2`, `_4` | rails, wells and implants | 1, 2, 4 | 1.877, 3.754, 7.507 | fill_1, fill_2, fill_4 | 1, 2, 4 | 1.251, 2.502, 5.005 |

The tie cell is one nfet that pulls LO down with its gate on HI and one pfet that pulls HI up with its gate on LO, so no gate sits on a rail. The two gates are in separate columns and the drains share the column between them. Both devices are on with no voltage across them, so the cell's leakage is below what ngspice resolves, and its Liberty figure is zero. After a fast power-up only the two devices' subthreshold current pulls the outputs to their rails, far more slowly than a gate switches, so tied inputs are not valid at once.

The starting widths keep one finger width per band in every cell, because a step in width costs a 0.48 um gate pitch and with it a site in aoi21_1 and oai21_1.

Every logic cell is drawn at the widths that its tuning chose (see Width tuning below), which `tuning/<cell>.toml` holds. Every cell but aoi22_1 ended with one finger width per band. aoi22_1 chose a step between its A and B groups in both bands, which the wider pitch between its pads holds in 5 sites, so no cell changed its site count.

| Cell | Starting nfet and pfet (um) | Chosen nfet and pfet (um) |
|---|---|---|
| `dovik__inv_1` | 0.42, 0.96 | 0.42, 0.555 |
| `dovik__nand2_1` | 0.64, 0.96 | 0.585, 0.555 |
| `dovik__nor2_1` | 0.42, 1.26 | 0.42, 0.54 |
| `dovik__aoi21_1` | 0.64, 1.26 | 0.42, 0.54 |
| `dovik__oai21_1` | 0.60, 1.26 | 0.42, 0.54 |
| `dovik__nand3_1` | 0.75, 0.96 | 0.695, 0.555 |
| `dovik__nor3_1` | 0.42, 1.26 | 0.42, 0.54 |
| `dovik__aoi22_1` | 0.64, 1.26 | A pair 0.53, 0.78; B pair 0.585, 0.90 |
| `dovik__oai22_1` | 0.60, 1.26 | 0.48, 0.54 |
| `dovik__inv_4` | 0.42, 0.96 (four fingers each) | 0.42, 0.555 |
| `dovik__buf_2` | 0.42, 0.96 (one finger, then two) | 0.42, 0.555 |

## Characterisation

Timing and power come from our own ngspice runs on the netlists that `signoff extract` writes into `build/extracted/`, because other extractions of the same layout differ from it by more than the 5% that signoff's arcs check allows. `python -m dovik.characterisation.characterise` runs one ngspice process per Liberty corner (tt and ss), side by side and at most one per core. Each process is the ngspice binary in pipe mode (`ngspice -p`), driven line by line from Python, so the model library is read once and every later run only moves sources and loads in place with `alter`, which leaves the circuit as it is built. Each command ends with an `echo` marker, and any line that ngspice prints with an error, a failed analysis or a missing vector stops the run. Results are read back from `wrdata` files, whose columns and numbers are checked before use, so a lost measure can never turn into a zero.

One circuit holds a fixture for every arc of every cell: the cell with a supply source of its own, one source per input and a capacitor load. An arc is an input, a side state of the other inputs under which that input moves the output, and an input edge. A transient runs all fixtures at one entry of the table. The input is a straight ramp whose 20 to 80% time is the slew index, delay is taken from 50% to 50% and output slew from 20% to 80%. The tables hold for such ramps. A real cell's edge of the same 20 to 80% time has a slower tail, and a lightly loaded cell driven by one is slower than its table entry, so STA can be optimistic on a path of lightly loaded stages. The run starts from the DC operating point, so the inner nodes start fully settled. A run lasts until every output has settled within 1% of its rail. How long that takes is learned once at the table's slowest entry and scaled by the load for the others (at least 4 FO4 after the ramp), and a run that is still moving is repeated at twice its length. The time step is capped at the run's length over 500. That cap was chosen against a run at half of it, where every delay, slew and pin charge of one cell of each kind agrees within 0.5% and every internal energy within 0.5% or 0.005 fJ at tt and ss (`make stepcap`, reported in `doc/step_cap.md`, and `tests/test_step_cap.py` at the table's corners, centre and slow-input small-load entries). Only the vectors that a measurement reads are saved and written.

| Figure | How it is taken |
|---|---|
| Delay and slew | Last crossing of each threshold on the output, read on the cubic through the two samples either side, since a fast output may cross in a few steps |
| Internal energy | Charge from the fixture's own supply times VDD over the run, less leakage and, where the output rises, less the load's C·V². Leakage is the start state's supply current up to the output's 50% crossing and the end state's DC leakage after it, which is the supply current at the start of the arc with the other input edge |
| Pin capacitance | Charge delivered by the input source over the swing, at the first slew and load index |
| Leakage | Supply current times VDD at the DC operating point of each input state |

The table indices follow each corner's FO4, measured first in the same session on a chain of inv_1 stages that each drive four inverters. Slews run from 1/8 to 8 times the FO4 slew and loads from 0.5 to 32 times the input capacitance of inv_1, in steps of two. At tt this chain's FO4 is about 128 ns, so the indices run from 10 ns to 640 ns and from 0.8 fF to 49 fF. The chain's extra loads drive nothing, so its FO4 is a few per cent longer than the study testbed's (124 ns in the datasheet), which is the figure to quote.

The results of every side state are stored in `build/char/<corner>/<cell>.json`. Selection (`python -m dovik.characterisation.select`) is a separate step that reads only these files, takes each delay and slew entry from the slowest side state at that entry and the energy as the mean over side states, and writes `dovik_tt_025C_0v50.lib` and `dovik_ss_025C_0v50.lib` into `build/liberty/`. Arcs carry no `when` condition. Units are ns, pF, V, uA and pW, and the energy tables are in pJ. The temperature is 25 C, since the specification names none, and the library is shown to work at that temperature only. At 0.5 V ss is not the slowest corner for every edge, because fs slows nfet_01v8_lvt 2.2 times more than ss does, so the ss Liberty does not bound an fs chip. `python -m dovik.views.verilog` then writes each cell's Verilog model with a `specify` block whose delays are the tt Liberty entries at the third slew and third load index. `doc/characterisation.md` (written by `make lib`, or by `python -m dovik.characterisation.report` after any build) gives each corner's session, the slowest side state of every arc and the leakage of every state. The page names its results by a digest of them, so that it reads the same for the same results, and the CPU, memory and wall-clock time of each session go to `build/reports/characterisation_cost.md`, written by the same command.

## Study figures and noise margins

`python -m dovik.study.testbed` runs the reference study's gate testbed (section II-A, Fig. 1) on our eleven logic cells and on the kit's nearest cells (sky130_fd_sc_hd inv_1, nand2_1, nor2_1, a21oi_1, o21ai_1, nand3_1, nor3_1, a22oi_1, o22ai_1, inv_4 and buf_2), which `make extract-kit` extracts from the kit's own layout with `signoff extract`. The cell under test is driven through one input by two shaping stages of the same cell and drives H copies of itself and a second load stage, with a supply of its own. Each cell gets an ngspice session of its own, because every kit transistor carries a copy of its model bins and one circuit for all cells grew past 4 GB. A cell whose cases at all four fanouts would pass 48 (aoi22_1, oai22_1 and the kit's a22oi_1 and o22ai_1) runs them in two sessions of two fanouts each, so that no session passes 1.5 GB. The inverters run first, and each other cell starts from the stop time its library's inverter needed. The four-input cells run last, from the longest stop of their library so far, because each doubling of the stop runs the whole transient again. Fanout is made with current-controlled sources that draw H − 1 times the current of the driven pin, since ngspice's `m=` on a cell instance scales its capacitors but not the kit's transistors, which sit in subcircuits of their own. FO4 is inv_1's average delay at H = 4 and tau is FO4/5, each library in its own. g and p come from a straight fit of the worst input's delay over H = 1, 2, 4 and 6. A run lasts until every output has settled within 1% of its rail, doubling from 2 us, and the time step is capped at its length over 500 as in characterisation. Switching energy is the charge from the cell's own supply times VDD, less leakage: the start state's supply current up to the output's 50% crossing, and the end state's DC leakage after it, which is the supply current at the start of the case with the other input edge, since every stage of that case starts where this one ends. It is integrated up to the first of 2, 4, 8 us and so on at which every output of the cell has settled, so it depends on the cell alone and not on how long the session ran. The inner nodes of a stack keep drawing a little charge for far longer (nand3_1 took some 500 us to come within 10% of its leakage), a time no cycle of the workload reaches.

`python -m dovik.study.margins` finds the static noise margins. The DC transfer curve of every input is swept in 1 mV steps under every side state that lets that input move the output. VIL and VIH are taken at the unity-gain points (slope −1 for an inverting curve and +1 for a non-inverting one), placed between two steps on the logarithm of the gain, which grows about exponentially there, NML = VIL − VOL and NMH = VOH − VIH, and a cell's figure is the least of these. `signoff run` runs `python -m dovik.study.margins bench` as the bench `margins_<cell>` at all five corners on the netlist and models it supplies, and the locked rows `margin_<cell>` hold each drawn cell to at least 1 mV.

The same command then runs the testbed at ss at H = 4 alone, without leakage instances, into `build/study/ss`, for the datasheet's ss delay and FO4 (about 400 CPU s).

`make datasheet` writes `doc/datasheet.md` from both, the LEF sizes and our tt Liberty's pin capacitances. It draws delay against H and the transfer curves at the five corners of every cell under `build/datasheet/`, and writes the two plots that the datasheet shows into `doc/plots/`.

## Width tuning

`make tune CELL=inv_1` tunes one cell's finger widths on its extracted layout, against the reference study's energy per operation (section III). It is not part of `make test`. `TUNE_LIMIT` sets how many candidates it may judge (96 by default, at least 1), so `make tune CELL=inv_1 TUNE_LIMIT=4` is a short trial. A run writes its log and chosen widths under `build/tuning/` and leaves the committed library alone. `make adopt CELL=inv_1` then copies the finished run's log into `tuning/` and writes `tuning/inv_1.toml` from the log's chosen candidate, and the next `make lib` draws the cell at those widths. A run that did not finish, or found nothing feasible, is refused. Two runs that would write the same log stop each other at the start. A path of D stages of the cell, each driving h copies of itself, runs at a cycle T = D·d + 10·FO4, and the rest of the system leaks P_sys = m·D·P_leak of the starting point, held for the whole run, so that

E_op = D·E_sw + T·(D·P_leak + P_sys)

FO4 is measured on the starting inv_1 in the first batch of every run. `workloads/study.toml` holds the settings.

| Setting | Value |
|---|---|
| D, h, m | 6, 4 (8 for buf_2), 100 |
| Corner of d, E_sw and P_leak | tt, 0.5 V |
| Delay cap | d at most 1.0 times the starting d |
| Area cap | no more sites than the start |
| Margin floor | least noise margin above 1 mV at tt, ss, ff, sf and fs |

Each tuned cell's description states its lattice as width groups: the devices that share one finger width (a series pair, or the parallel devices of one network) and the widths they may take, from 0.42 um to just inside the band. The steps are chosen so that the starting widths lie on the lattice.

| Cell | Width groups | nfet step (um) | pfet step (um) | Points |
|---|---|---|---|---|
| inv_1, nand2_1 | nfet, pfet | 0.055 | 0.135 | 12 × 11 |
| nor2_1 | nfet, pfet | 0.055 | 0.12 | 12 × 12 |
| aoi21_1 | A1/A2 pair and B1, in each network | 0.055 | 0.12 | 12⁴ |
| oai21_1 | A1/A2 pair and B1, in each network | 0.06 | 0.12 | 11² × 12² |
| nand3_1 | nfet, pfet | 0.055 from 0.53 | 0.135 | 10 × 11 |
| nor3_1 | nfet, pfet | 0.055 | 0.12 | 12 × 12 |
| aoi22_1 | A pair and B pair, in each network | 0.055 | 0.12 | 12⁴ |
| oai22_1 | A pair and B pair, in each network | 0.06 | 0.12 | 11² × 12² |
| inv_4 | nfet, pfet (every finger) | 0.055 | 0.135 | 12 × 11 |
| buf_2 | nfet, pfet (both stages) | 0.055 | 0.135 | 12 × 11 |

nand3_1's nfets start the lattice at 0.53 um, because three series nfets of 0.42 um leave a negative NMH at fs unless the pfets are wider than about 0.84 um. buf_2's two stages share one width per band for the same reason as the groups below. The testbed loads each cell with copies of itself, so h = 4 gives inv_4 the load of sixteen inv_1 inputs, the fanout of four that suits a drive-4 cell. buf_2's input is a single inv_1-sized stage, so it is judged at h = 8, which gives its two-finger output stage the load that h = 4 gives inv_1.

In aoi21_1, oai21_1 and oai22_1 a group whose width differs from its neighbour's in the same band steps the diffusion, which costs a 0.48 um gate pitch and one or two more sites, so only the points with one width per band fit the area cap. In aoi22_1 the A and B groups meet at the pitch that its pads already widen, so a step there costs no site, and 60 points drawn from its lattice with seed 1 all took 5 sites.

Every candidate takes one path, in batches of at most eight (`TUNE_BATCH`) and at most 48 study-testbed cases, so that no ngspice session passes 1.5 GB (a case takes 19 to 25 MB, so a batch holds two aoi22_1 or oai22_1 candidates or four of aoi21_1). A run never holds more ngspice sessions at once than the cores it may use, and refuses more workers than cores:

1. The generator draws it as `dovik__<cell>__t<index>` in its worker's run folder under `build/runs/tune/<run>/`, where the run is named after its log (`inv_1`, or `inv_1-margin60` for the 60 mV run). A cell wider than the area cap is logged as over area and goes no further.
2. `signoff run --only drc,lvs` judges the batch on a configuration named for the run, the worker and the batch (signoff empties its report folder by that name). A failed item rejects its candidate. A report without its verdict or without an item for a listed candidate stops the run.
3. Our Magic driver extracts it (`dovik/magic/extract.tcl`, with the settings that `signoff extract` uses). A test holds every net's capacitance within 1% of `signoff extract` for every library cell.
4. The study testbed runs every input at fanout h at tt, in one ngspice session for the batch. d is the largest of the inputs' average delays, each in its slowest side state, E_sw the mean over the inputs, and P_leak the mean over the input states. The transfer curves give the noise margins at the five corners, in one session per corner. The tt curves are not swept inside the testbed's circuit, because there each Newton iteration of the sweep solves the whole testbed as well, and one aoi22_1 candidate took 498 CPU s against 19.7 CPU s in a session of its own.

Each log entry records the CPU seconds a candidate took by stage (judge, extraction, testbed, margins), the batch's cost shared over its candidates, and the peak memory of the batch's largest session, and `doc/tuning.md` tabulates them.

Candidate 0 is always the starting point. Lattices of at most 64 points are searched whole, and larger ones by scipy's differential evolution with integer variables, seed 1 and 8 points a generation for each width group. The search stops after 96 candidates have been judged, or earlier when its population converges. A cell drawn over the area cap takes a fraction of a second and no tool, so it is logged but not counted. A generation's batches are filled with the untried points nearest the best feasible one so far (at most 64 of them are drawn to find these) until every worker has a full batch, because a batch costs six model loads whatever its size and a worker without one waits for the generation. This matters for oai22_1, whose generations fall mostly over the area cap: only the 132 points with one width per band fit it. The points of a generation are drawn side by side on the run's cores, since one with a width step can take 2 s to draw. The feasible candidate with the least E_op is chosen. The log, `build/tuning/<cell>.jsonl` until it is adopted, records the command in a form that can be pasted into a shell, and every candidate (widths, verdicts, the digest and capacitance of the netlist scored, d by input and edge, E_sw, P_leak, area, margins, E_op, CPU time and whether it is on the Pareto set of d, E_op and area), and `<cell>.toml` beside it holds the chosen widths. A run where nothing is feasible writes no toml and exits with an error.

A tuned cell's description says `tuned=True`, and the build then draws it at the widths of its toml. A tuned cell without a readable toml stops the build. In CI, `tests/test_chosen_point.py` rebuilds each chosen point from scratch and holds d, E_sw, P_leak and area within 0.5% of its log entry, and the widths in `lib/cdl` to the toml. `tests/test_tuning_second.py` computes d, E_sw and P_leak of nand2_1's chosen point once more from a deck that it writes out itself, with ngspice's own measures, and holds them within 0.5% of the log.

The log keeps d, E_sw and P_leak of every candidate, so `doc/tuning.md` scores each log again at m = 1, 10, 100 and 1000 with no new simulation, as the study's Fig. 11 sweeps the system's leakage. `make tune-margin CELL=inv_1` runs the same search with a margin floor of 60 mV, the library's stretch goal, and with the delay cap set aside, and logs it in `build/tuning/inv_1.margin60.jsonl` without writing widths (`make adopt CELL=inv_1 RUN=margin60` adopts it). `make tuning-report` writes `doc/tuning.md` from the adopted logs, with two committed plots in `doc/plots/`: E_op against d for every candidate with the delay cap drawn, and E_op against m, each a panel a cell. The Pareto table of each cell gives each point's status, since points over the delay cap can be on the set.

## The block

`make block` builds the specification's block, an 8-bit valency-2 Sklansky adder with carry in and carry out, after the reference study's section III. Each prefix operator is a module of its own in `block/rtl/`, and the top level `dovik_block` adds one instance of every logic cell and two constant outputs, so the routed block holds every row cell. Yosys (`block/synth.ys`) maps each module onto the tt Liberty with ABC before it flattens the design, so ABC cannot turn the tree into a ripple chain, and `hilomap` ties the constants to `dovik__tie_1`. The script runs ABC's default sequence with the area mapper `amap` in place of `&nf`, which on this adder takes a fifth more cell area for a worst path 7 to 8% shorter.

OpenROAD places and routes the netlist with our own scripts in `block/pnr/`. They read the kit's technology LEF and our site and cell LEF files, make rows of `dovik_12t` with the tracks of the row template, place taps 14 um apart in a checkerboard and at both ends of every row (the logic cells' n-well stops at their side edges), build met1 rails under a met4 and met5 grid, place, fill with the fill cells and route from met1 to met5. `block/gds.py` writes `build/block/6_final.gds` with our cell GDS merged in, and signoff's `routed` check runs DRC and LVS on it. OpenSTA (`block/sta.tcl`) times the adder at tt and ss with the parasitics that OpenRCX extracts, and `python -m dovik.block.timing` adds up the Liberty delays along the reported path as a cross-check.

## Tools

| Tool | Use |
|---|---|
| `signoff` | Sign-off of every cell and view, configured in `signoff/dovik.toml` |
| Magic 8.3 | Extraction, and the DRC and LVS that signoff runs |
| netgen | LVS |
| ngspice 45 | Characterisation and benches |
| KLayout | The kit's DRC deck, and the `klayout` Python module |
| sky130A PDK | Found under `$PDK_ROOT` |
| Python 3.11 or later | With its `venv` module |
| Yosys | Mapping the block onto the library |
| OpenROAD and OpenSTA | Placing, routing and timing the block |
| Icarus Verilog | Simulating the mapped block and the cell models |
| OpenROAD flow scripts | Under `$FLOW_HOME`: the kit's block (`make block-kit`) and the RC extraction rules of the sky130hd platform, read where they lie |
| GNU make | The targets above |

The machine provides these. The Python packages (numpy, scipy, gdstk, klayout, pytest, liberty-parser and matplotlib) come from PyPI and are installed by pip into `.venv`, at the versions recorded in `constraints.txt`. Nothing is installed from Debian's packages.

## Folders

| Folder | Contents |
|---|---|
| `dovik/` | The Python package: cell descriptions and their width lattices (`cell.py`), the build (`build.py`), the kit's files (`kit.py`), the digests that name a document's inputs (`digest.py`) and the committed plots (`plots.py`) |
| `dovik/layout/` | Row template, rule table, geometry core, primitives, generator, and the regions that the LEF and .mag writers share |
| `dovik/views/` | Writers for CDL, Verilog, LEF, .mag and Liberty |
| `dovik/spice/` | The ngspice session, the fixtures, the waveform measures and the cross-checks of leakage, energy and pin capacitance |
| `dovik/characterisation/` | Characterisation (`characterise.py`), selection and the Liberty files (`select.py`) and the characterisation report (`report.py`) |
| `dovik/study/` | The study testbed (`testbed.py`), the noise margins (`margins.py`) and the datasheet (`datasheet.py`) |
| `dovik/block/` | Checks of the mapped block (`check.py`), the Liberty path sum (`timing.py`) and the block page (`report.py`) |
| `dovik/magic/` | The Magic batch extraction driver (`extract.py` with `extract.tcl`) |
| `dovik/tuning/` | The workload model (`workload.py`), signoff's judgement of a batch (`judge.py`), scoring (`score.py`), the search (`tuner.py`), the chosen widths (`chosen.py`), the adopt step (`adopt.py`) and the tuning report (`report.py`) |
| `workloads/` | `study.toml`, the reference study's system model |
| `tuning/` | Tuning logs and chosen widths, copied from `build/tuning/` by `make adopt` and committed |
| `cells/` | One Python description per cell |
| `block/` | The adder RTL, the Yosys script, the OpenROAD and OpenSTA scripts and the GDS merge |
| `lib/` | Committed views (CDL, .mag, LEF, Verilog, Liberty), copied from `build/` by `make lib` |
| `signoff/` | `dovik.toml`, the locked `dovik.limits.toml` and the `pending` list |
| `tests/` | pytest files, with `cases/` for inputs we write, `fixtures/` for files taken from elsewhere and `faults/` for the patches that plant test bugs |
| `doc/` | The design review table, the characterisation report, the datasheet, the tuning report and the block page, with their committed plots in `doc/plots/` |
| `build/` | Everything the build and signoff write (not committed) |
