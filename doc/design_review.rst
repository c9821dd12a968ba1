Design review
=============

Before any cell was drawn, the plan (*dovik architecture*) was worked through against the specification with concrete cases, and each fault below was shown with its failing case. The plan carries the fixes of DR-1 to DR-12. DR-13 came from a second reading of the plan's tuner section, with nothing simulated, and its fix is in the tuner. DR-14 and DR-15 were found while the first cells were drawn, DR-16 and DR-17 while they were characterised, DR-18 and DR-19 while the study testbed was built, and DR-20 while the block was placed and routed. DR-21 to DR-25 came from a second review of the tuner and block energy study sections of the plan, given with the specification and the landed figures to a reviewer who had no part in them, before either part was built. DR-26 was found by CI after the tuner was built. DR-27 to DR-31 came from a review of the plan for nand3_1, nor3_1, inv_4 and buf_2 (internal stages in the descriptions, the link that joins an internal net across the gap, the lattices, buf_2's fanout of 8 and the chosen-point rebuild at two fanouts), given with the specification to a reviewer who had no part in it, while the four cells were being tuned. DR-32 was found when aoi22_1 and oai22_1 were first drawn, and the choice it records was compared with the kit's cells. DR-33 was found by the margin cross-check on the tuned buf_2. DR-38, DR-39 and DR-41 came from the review of the plan's Simulation section, and what they cover was measured when the sessions were made cheaper. DR-42 came from a review of the generator change of DR-32, given with the specification and the plan to a reviewer who had no part in it, which drew 6,216 width points of the earlier cells with the old and the new generator and found every layout the same.

The last column names what covers each finding in this project, either a signoff check or one of our pytest tests (named by function). Where that test or run belongs to a part that does not exist yet, it says so.

.. list-table::
   :header-rows: 1
   :widths: 6 12 34 28 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - wrong result
     - System leakage was charged as m times the candidate's own leakage. For nand2_1 at D = 6 and m = 100, a candidate 4.9% faster with 10% more leakage scored 4.6% worse, although with the study's fixed system leakage it is 4.8% better, so the choice flips.
     - P_sys = m·D·P_leak,start is taken from the starting point and held for the whole run, and E_op = D·E_sw + T·(D·P_leak + P_sys). The block study also holds P_sys fixed across adders.
     - ``test_logged_energy_by_hand``, which recomputes E_op and P_sys of a logged candidate of each tuned cell from its inputs' delays, energies and leakage states, ``test_energy_per_operation_by_hand``, and ``test_fixed_system_leakage_flips_the_choice``, whose two candidates swap order between the two formulas.
   * - DR-2
     - blocks a requirement
     - With views written straight into ``lib/``, every rebuild overwrote the committed file, so a stale committed view could never be caught.
     - Every view is written to ``build/`` and signoff judges ``build/``. ``make lib`` copies the committed views to ``lib/``.
     - The signoff ``rebuilt`` check in every CI run, with an entry for each of ``lib/cdl``, ``lib/mag``, ``lib/lef``, ``lib/verilog`` and ``lib/liberty``.
   * - DR-3
     - blocks a requirement
     - A .mag holding only device and wiring types makes Magic regrow lvtn 0.18 um around each gate and nsdm and psdm 0.125 um past diffusion, with no areaid.standardc or boundary, so the .mag and our GDS differ in every cell.
     - The .mag writer emits FIXED_BBOX and the NSDM, PSDM, LVTN, NPC and STDCELL mask hints from the same rectangles as the GDS.
     - ``test_mag_writes_our_gds_and_extracts_alike``, which has Magic write GDS from each .mag and compares it with ours on every layer and by extraction. The signoff ``rebuilt`` check holds ``lib/mag`` to the rebuilt files.
   * - DR-4
     - blocks a requirement
     - The five-corner noise margins ran in a corner runner of our own, outside signoff, only because ff, sf and fs carry no Liberty. A ``cells`` configuration accepts such corners. At 0.5 V ss is also not the slowest corner for every edge (sf slows pfet_01v8 2.6 times more than ss, and fs slows nfet_01v8_lvt 2.2 times more).
     - The locked limits hold tt, ss, ff, sf and fs at 0.5 V, with Liberty at tt and ss. The margin becomes a signoff bench with a specification row per cell at every corner, and the logic step time covers sf and fs.
     - The signoff ``logic`` check, which passes for every cell at all five corners with a 4 us step, and the signoff ``spec`` check, which runs the bench ``margins_<cell>`` of every drawn cell at all five corners against its ``margin_<cell>`` row.
   * - DR-5
     - blocks a requirement
     - A 0.52 um gap between the bands (nfet to 1.36 um, pfet from 1.88 um) cannot hold a poly contact, which needs 0.19 um to any diffusion and 0.235 um to p diffusion. A licon at y = 1.535 to 1.705 um breaks licon.14 and the pdiff rule.
     - The n-well and implant edge moves to 1.83 um and the pfet band starts at 2.01 um. The licon row sits at 1.55 to 1.72 um, and one pfet finger is at most 1.78 um.
     - The signoff ``drc`` check on every cell, and ``test_gap_keeps_rule``, ``test_poly_contact_row_holds_one_licon`` and ``test_well_and_implant_edge``.
   * - DR-6
     - blocks a requirement
     - Keeping every layer but the rails half a spacing from the side edges pulls the n-well 0.635 um in from each side. inv_1 would need 6 sites, every cell would get an n-well island, and lvtn would no longer span the cell.
     - The n-well, implants, lvtn and areaid.standardc run to the side edges. Only diffusion, poly, li1 and met1 keep half their spacing.
     - The signoff ``abutment`` and ``drc`` checks, and ``test_wells_and_implants_run_to_side_edges`` and ``test_half_spacing_from_side_edges``.
   * - DR-7
     - wrong result
     - ngspice's default gmin of 1e-12 S carries 0.5 pA across each reverse-biased junction at 0.5 V. inv_1 at A = 0 read 0.737 pA against 0.238 pA at gmin 1e-15, and the nor2_1 ratio of AB = 00 to AB = 11 read 3.8 against 0.21 at ss, so the two states swap. A cross-check at the same gmin agrees and catches nothing.
     - Every ngspice session, and signoff through the locked simulator options, run at gmin 1e-15, and the characterisation takes its leakage operating points at 1e-18 (DR-16). The DC cross-check of each Liberty leakage state runs at 1e-15 and at 1e-18, each within 1%.
     - ``test_every_leakage_state_matches_its_own_dc_run``, which runs every Liberty leakage state of both corners in a fresh ngspice process at gmin 1e-15 and 1e-18. At 1e-15 the comparison is a listed miss at ss, and at tt since tuning shrank oai21_1 (see DR-16).
   * - DR-8
     - costly
     - A 0.46 um poly pitch made every multi-gate cell one site wider than the rules need (nand2_1 4 sites against the kit's 3, aoi21_1 5 against 4). Its 0.27 um poly contact pads were also only 0.19 um apart, under the 0.21 um poly spacing.
     - Gates sit 0.43 um apart with a diffusion contact between them and 0.36 um apart in series without one. Poly jogs so that pads are at least 0.48 um apart. inv_1, nand2_1 and nor2_1 fit in 3 sites, and aoi21_1 and oai21_1 in 4.
     - The signoff ``drc`` check on every cell, ``test_gate_pitch``, and ``test_sites`` for the site count of each cell. The comparison of cell widths with the kit's in the datasheet is not built yet.
   * - DR-9
     - blocks a requirement
     - Margins taken only at slope −1 fail every non-inverting cell, since buf_2 at tt has slopes from 0 to +118 and no −1 point. The tie cell has no input, so its least margin is taken over an empty set.
     - Unity-gain points follow the cell's sense (slope −1 or +1), and VOL and VOH are paired by that sense. Cells with no input have no transfer curve and are listed as such.
     - ``test_inverting_curve``, ``test_non_inverting_curve_pairs_by_its_sense``, ``test_buffer_takes_its_sense_from_the_function`` and ``test_cell_without_input_has_no_curve``. The tap, tie and fill cells have no input and are listed as such in the margin sweep. buf_2 is not drawn yet.
   * - DR-10
     - wrong result
     - The planned butterfly-square cross-check measures another quantity. For inv_1 at tt the unity-gain minimum is 0.142 V and the butterfly square 0.174 V, while a bug that swaps VIL and VIH gives 0.212 V, which is as close to 0.174 V as the right answer.
     - At each reported VIL and VIH a separate operating point and small-signal gain must show a gain of 1 within 5%, with VOH and VOL within 5 mV of the curve.
     - ``test_margins_hold_at_each_vil_and_vih`` on inv_1 and nand2_1 at tt, and ``test_point_check_limits``.
   * - DR-11
     - wrong result
     - A missing or misnamed ``tuning/nand2_1.toml`` let the build fall back to the starting widths, and both the rebuilt views and the chosen-point test stayed green.
     - Each cell description states whether the cell is tuned. A tuned cell without a readable width file stops the build, and the chosen-point test compares the widths in ``lib/cdl`` with that file.
     - ``test_build_stops_when_a_tuned_cell_has_no_widths``, which builds with every width file taken away, ``test_tuned_cell_without_readable_widths_stops``, and ``test_committed_cdl_holds_the_chosen_widths``, which compares the widths in ``lib/cdl`` with each toml.
   * - DR-12
     - costly
     - The planted "just below zero at sf" margin case cannot come from a real cell, because at sf the most lopsided legal nor3 keeps NML = +0.079 V. The corner that binds is fs, where nand3 with 0.42 um nfets has NMH from −0.3 mV (0.84 um pfets) to −4.9 mV (0.42 um pfets).
     - The case is a transfer curve stored from a real sf run, and the fault moves VIL just below VOL. nand3_1 starts with nfets of at least 0.5 um.
     - ``test_stored_sf_case`` on a curve of nand2_1 stored from a real sf run, and the fault ``noise_margin_sf_case``, which moves its VIL 0.68 mV below its VOL. nand3_1's margin at fs waits for the cell.
   * - DR-13
     - wrong result
     - The tuner scores only the slowest input, so capacitance added to the other pins costs nothing. For example, widening aoi21_1's B1 pfet to 1.26 um speeds A1's rise, while nothing in the testbed drives B1 and its larger load is never seen. Found on a second reading of the plan, with nothing simulated.
     - Each candidate runs the study testbed once per input, with the shaping stages and loads connected through that input. E_op and the delay cap use the largest d and the mean E_sw over all inputs.
     - ``test_delay_is_the_slowest_input_and_energy_the_mean_over_inputs``, in both orders, and the tuning logs, which hold d and E_sw for every input of each scored candidate.
   * - DR-14
     - blocks a requirement
     - A row that ends in a tap cell leaves its n-tap 0.145 um from the open side edge, under the 0.18 um n-well enclosure of difftap.10, when the tap's n-well stops at the edge like every other cell's. Magic's full DRC reported it on a row of the first six cells. Found while drawing, after the design review.
     - The tap cell's n-well runs 0.19 um past both side edges, as the kit's tap cell does. Logic cells keep their n-well to the side edges.
     - The signoff ``drc`` and ``abutment`` checks, and ``test_wells_and_implants_run_to_side_edges``.
   * - DR-15
     - costly
     - A step in finger width along a band needs 0.25 um of diffusion past the wider gate and 0.075 um from the narrower gate's poly, so that gate pitch grows to 0.48 um. aoi21_1 with a 0.42 um B1 nfet beside 0.64 um A1 and A2 nfets then needs 5 sites instead of 4. Found while drawing.
     - Every starting description keeps one finger width per band. The generator still draws a step, at the 0.48 um pitch, so the tuner can reach such points at the cost of area.
     - ``test_width_step_takes_five_sites`` and ``test_sites``.
   * - DR-16
     - wrong result
     - At ss the least leaky states draw 9 to 91 fA, and gmin 1e-15 still adds 0.5 to 1.1 fA across the junctions. Leakage taken at the configured gmin lay up to 5.7% above the figure at 1e-18 (oai21_1 at A1 = A2 = B1 = 0), and 1e-21 agreed with 1e-18 within 0.05%. Found by the leakage cross-check, after the design review.
     - The characterisation takes each leakage operating point at gmin 1e-18 and sets the configured 1e-15 again afterwards. Every transient, and signoff, keep 1e-15. The comparison at 1e-15 cannot reach 1% at ss, so it stays in as a listed miss. Since tuning, oai21_1's four states with B1 = 0 draw 50 to 105 fA at tt and lie 1.06 to 1.11% high at 1e-15, so the tt case at 1e-15 is a listed miss too.
     - ``test_every_leakage_state_matches_its_own_dc_run`` at both gmin values. The cases at 1e-15 are expected failures listed in ``signoff/pending``.
   * - DR-17
     - wrong result
     - A transient whose step is capped at a thousandth of its length takes 5 ns steps over a 5 us run at tt, while the fastest input ramp lasts 17 ns. aoi21_1's B1 delay at the first slew and load index read 23.0 ns against 24.5 ns with a 0.09 ns step, which is 6% short. Found by the second computation of energy, after the design review.
     - The step is left to the truncation error (trtol 0.1) within a cap of the longer of 1/50 of the input ramp and 1/500 of the run. Delays at the first and the middle table entry then lie within 0.4% of a run with a 0.09 ns step, and the largest error seen, 0.7% on a slew at the longest ramp, is well inside the 5% of the arcs check.
     - The signoff ``arcs`` check at tt and ss, which compares delays and slews with fresh runs within 5%. ``test_internal_energy_tt`` compares rise and fall energy with a fresh run at a 250th of the ramp, which covers the energy and not this delay error.
   * - DR-18
     - wrong result
     - The study testbed's fanout used ngspice's ``m=`` on the load instances. On our extracted cells ``m=4`` multiplied the wiring capacitors by 4 and left the transistors single, because each kit device sits in a subcircuit of its own, so the load's leakage came out a quarter of four real copies and the delay 31% short. Found while building the testbed, after the design review.
     - Each driven pin of a load or shaping stage goes through a 0 V source, and a current-controlled source draws H − 1 times its current from the net.
     - ``test_mirrored_fanout_matches_copies``, which holds this fanout to a full tree of copies at H = 2.
   * - DR-19
     - costly
     - The architecture (section Simulation) runs every fixture of a corner in one circuit. Every kit transistor carries its own copy of the model bins, about 0.7 MB, so the study's one circuit for 240 cases grew to 4.7 GB and its first 4 us transient took 11 minutes. Found while building the testbed.
     - The study runs one session per cell, side by side, with all its inputs, side states, fanouts and edges in one circuit. The characterisation keeps one session per corner, where the circuit is about 180 transistors.
     - The study's run in ``make test`` (``dovik.study.testbed``), whose session figures are in ``build/study/tt/summary.json``.
   * - DR-20
     - blocks a requirement
     - A row cell's n-well stops at its side edges, so a logic cell at the end of a row leaves its pdiff 0.135 um from the open well edge, under the 0.18 um enclosure of difftap.8. Magic's DRC of the first routed block marked 19 such places with nor2_1 at the right end of a row. Found while placing the block, after the design review.
     - The block flow ends every row with ``dovik__tap_1``, whose n-well runs 0.19 um past both side edges (DR-14). No logic cell is drawn wider to cover this.
     - The signoff ``routed`` check, which runs Magic's and the kit's DRC on the routed block's GDS.
   * - DR-21
     - wrong result
     - The block study took the cycle from the Cin-to-Cout delay. Our adder's STA worst path runs from b[0] to a sum bit (1593 ns at tt) through two XOR levels that Cin-to-Cout skips, and under the study's own vectors sum[7] settles one XOR after cout, so the tree's cycle came out some 15 to 35% short and the crossover m leaned toward the tree.
     - t_add is the larger of the delay to the last output that settles under the study's vectors and the ngspice delay of the STA worst path with a sensitising vector. Cin-to-Cout stays a reported figure.
     - A test that the t_add used is at least the STA worst path's ngspice delay, and a case where cout settles before sum[7]. Not built yet (block energy study).
   * - DR-22
     - wrong result
     - The equal-throughput supply could not be found as planned. At 0.5 V the kit's 10·FO4 alone is 19 us against our whole cycle of about 2.9 us, so without measuring the kit's FO4 again at each supply the search never meets our cycle. Near 0.6 V one 10 mV step moves the kit's cycle by 20 to 25%, and the kit's P_sys was not tied to a supply.
     - At each trial supply the kit's FO4 and both kit adders are simulated again. The bracket (above ours at 0.5 V, below at 1.8 V) is checked first, and a miss stops with both cycles printed. Bisection runs until the cycles agree within 1%, and P_sys comes from the kit's ripple-carry adder at that supply.
     - The search on a synthetic cycle curve that brackets and one that does not (which must fail), and a rerun at the found supply within 1%. Not built yet (block energy study).
   * - DR-23
     - wrong result
     - No outcome was defined for a tuning run with no feasible candidate, and the 60 mV run has none, because every starting point misses 60 mV at fs (31.9 to 49.3 mV). For inv_1 a first-order estimate needs Wn/Wp of 1.6 to 2.1 where the 1.0 delay cap allows about 1.0. Points with a width step in aoi21_1 also cost a fifth site and 17 CPU-s of scoring each before the area cap dropped them.
     - The starting point is always candidate 0. A run with nothing feasible writes no toml, exits with an error and is listed in ``doc/tuning.md``, and never falls back to the start. The 60 mV run sets the delay cap aside and reports its chosen point's d. The area cap is checked on the drawn cell before DRC and LVS.
     - ``test_nothing_feasible_chooses_nothing`` and ``test_run_with_nothing_feasible_writes_no_widths`` (a stub scorer that fails every candidate), ``test_the_one_feasible_candidate_is_chosen``, and ``test_width_step_is_over_area_before_any_check``, where an aoi21_1 candidate with a stepped B1 nfet is logged at 5 sites against a cap of 4 and no check or simulation is called.
   * - DR-24
     - wrong result
     - Parallel tuner workers each wrote a ``batch.toml`` in their own run folder, but signoff writes its report under ``build/signoff/<name>/``, named after the configuration, and empties that folder at every run. One worker's run wiped the other's report, and "no pass in both" rejected eight clean candidates, differently on each run.
     - Each batch configuration is named for its cell, worker and batch. Only an item that is present and failed rejects a candidate. A report without the verdict or without an item for a listed candidate stops the run.
     - ``test_incomplete_or_garbled_report_stops`` (a candidate's item missing, a garbled or unjudged item, no verdict, no check), ``test_failed_item_rejects_only_its_candidate`` in both orders, and ``test_each_worker_and_batch_gets_its_own_configuration``.
   * - DR-25
     - blocks a requirement
     - The block study's switching energy, leakage and crossover m had no second computation. Integrating the supply over both transitions of the study's vector pair doubles E_sw per operation, and every planned test still passed. For the kit's library P_ripple·ΔT is about 0.01 fJ, so a few fJ of ΔE_sw puts m* in the hundreds to thousands, at or past the end of the sweep, and with T_ripple ≤ T_tree there is no crossover at all.
     - E_sw is compared with Σ C·V² over the nets that toggle, each adder's leakage with the sum of its cells' state leakage, and m* comes from the closed form, printed as "none in range" or "always" where the denominator is not positive or m* lies outside 0.1 to 10,000.
     - Unit cases for m* in both orders, with T_ripple < T_tree, m* < 0.1 and m* > 10,000, and the E_sw check on one adder. Not built yet (block energy study).
   * - DR-26
     - wrong result
     - The test of the schematic-scored fault compared the digest of the netlist that the tuner scored with the digest of a fresh Magic extraction of the same GDS. Magic writes the same capacitors in another order from one run to the next, so on a clean clone the two digests differed with nothing wrong, and the test failed. Found by CI on a fresh clone, after the tuner was built.
     - The scored netlist is compared with a fresh extraction element by element (ports, transistors and capacitors, each sorted), and its total capacitance with the extraction's. The digest in the tuning log names the file that was scored and is not compared across runs.
     - ``test_scored_netlist_is_the_magic_extraction``, and the fault ``schematic_scored``, which it catches.
   * - DR-27
     - blocks a requirement
     - The chosen-point rebuild ran every tuned cell in one session at fanouts 4 and 8. The h = 8 cases of nor3_1 and oai21_1 did not settle in 2 us, so the session doubled its stop to 4 us, and aoi21_1's E_sw then read 0.97398 fJ against its logged 0.968624 (+0.55%, over the 0.5% tolerance) with no change to the cell. The run also took 285 CPU s and 1.9 GB.
     - One session for each fanout, holding only the cells tuned at it, from the longest stop of their logs. Since the energy window of DR-28 each cell's E_sw is read over a window of its own, which the test holds to the one its log was scored over, so a session that runs longer for another cell no longer moves it.
     - ``test_chosen_points_rebuilt_from_scratch``
   * - DR-28
     - wrong result
     - The testbed takes leakage out of E_sw as the supply current at the stop times the time after the output's 50% point, and the supply current of a slow cell is still falling at 2 us (start nor3_1, input C rising: 48.5 pA at 2 us, 19.1 pA at 4 us, 5.08 pA at DC). nor3_1's E_sw read at a 4 us stop is 0.45% higher, and one slow candidate in a tuning batch moves the other seven's E_sw by up to about 0.8%. The gap between the best and next-best points of every committed log is 2.1 to 2.7% of E_op, so no choice has flipped.
     - After the output's 50% point the leakage taken off is the end state's own DC leakage, which is the supply current at the start of the case with the other input edge, since every stage of that case starts where this one ends. E_sw is integrated up to the first of 2, 4, 8 us and so on at which every output of the cell has settled, so neither a longer run nor a slower cell in the same session moves it. A window that waits for the supply current itself to reach its leakage level was tried in a one-off run and dropped: nand3_1's inner nfet nodes took 512 us to come within 10%, and its E_sw grew 2.4%, over a time some 200 cycles of the workload long. Rebuilt one cell a session at their logs' 2 us stop, the chosen points of the committed logs moved by −0.01 to +1.38% in E_sw (aoi22_1 the most), and every cell past 0.5% was tuned again.
     - ``test_switching_energy_does_not_follow_the_stop`` (nor3_1 at 2 and 4 us), ``test_window_is_the_first_grid_time_every_output_has_settled``, ``test_every_case_is_paired_at_its_own_fanout`` and ``test_chosen_points_rebuilt_from_scratch``.
   * - DR-29
     - costly
     - Internal net names were checked with case, and SPICE and netgen fold it. A buf_2 with its inner net named ``a`` on input ``A`` passed the description checks and the generator, and only signoff's LVS failed it.
     - An internal net whose name equals a port, another net, ``0`` or ``gnd`` in any case stops the build.
     - ``test_stage_checks`` (input, supply, output and ground names in lower case).
   * - DR-30
     - wrong result
     - The reasons of the two listed leakage misses named only oai21_1. After tuning, nand3_1 A&!B&!C reads 1.17% high at gmin 1e-15 at tt, and 24 states of eight cells read 1.2 to 11.4% high at ss, past the stated 1.11% and 5.7%.
     - The misses were measured again and restated in ``tests/test_leakage_check.py`` and ``signoff/pending``.
     - ``test_every_leakage_state_matches_its_own_dc_run`` at gmin 1e-15, the two strict xfails.
   * - DR-31
     - wrong result
     - The plan said that 0.42 um nfets give nand3_1 a negative NMH at fs. That holds only with pfets up to about 0.84 um (NMH -5.1 mV with 0.42 um pfets, +3.1 mV with 0.96 um). The plan also gave the kit's buf_2 as 5 sites, where its LEF gives 1.84 um, 4 sites.
     - The README and nand3_1's description say so. The lattice keeps its 0.53 um floor, which costs nothing at the 1.0 delay cap, because the 0.53 and 0.585 um points already miss that cap.
     - signoff ``spec`` rows ``margin_nand3_1`` at five corners, and the tuner's margin floor.
   * - DR-32
     - costly
     - aoi22_1 and oai22_1 have a diffusion contact at every node of both rows in every gate order, so their four gates sit 0.43 um apart and span 1.29 um. A pad must keep 0.48 um from the next pad and 0.42 um (pad half-width, poly spacing and gate half-length) from another input's gate line, so the two inner pads need 1.32 um between the outer gate lines and the generator found no layout. With the pads placed, four pad li shapes at 0.48 um pitch leave 0.31 um between them, where an li bar for the output needs 0.51 um, and in aoi22_1 the output's drains lie between the ends of another net's strap in one row or the other, so no li-only layout exists at 5 sites.
     - One gate pitch grows by the pads' shortfall, rounded up to 10 nm (0.43 to 0.46 um), which costs no site. Where no li bar fits, the output crosses the contact row on a met1 bridge from an mcon on its nfet-row li to one on its pfet-row li, with a jog along the pfet band where its contact sits elsewhere. The bridge keeps 0.40 um from every input pin's track, so the router's li-to-met1 via lands on each pin with met1 spacing in either orientation. Both cells take 5 sites (2.30 um), where the kit's a22oi_1 takes 6 (2.76 um) and o22ai_1 takes 5 (2.30 um). A gate order cannot help, since both rows are contacted at every node, and one more site would still need the wider pitch. The nand4 generator case takes 6 sites, because at 5 its bridge cannot keep clear of four pins.
     - ``test_four_pads_keep_their_pitch``, ``test_output_crosses_the_gap_on_met1``, ``test_every_input_pin_has_an_access_point``, ``test_access_check_sees_met1_beside_a_pin`` and ``test_nand4_draws_clean``; signoff ``drc``, ``lvs``, ``lef``, ``abutment`` and ``routed``.
   * - DR-33
     - wrong result
     - The unity-gain points were placed on a straight line between the gains of two 1 mV steps of the transfer curve. Below threshold the gain near 1 grows about exponentially with the input (buf_2 at tt: 0.821 at 0.2885 V, 1.564 at 0.2895 V), so the tuned buf_2's VIL and VIH sat where the small-signal gain is 0.94, and the kit's buf_2's where it is 0.89, outside the 5% of the cross-check.
     - The crossing is placed on the logarithm of the gain wherever both gains are positive. VIL moves by 0.07 mV and every margin by less than 0.1 mV. The planted sf case still reads NML -0.68 mV.
     - ``test_buffer_margins_hold_at_each_vil_and_vih`` (both buffers), ``test_stored_buffer_curve_pairs_by_its_sense`` (a hand calculation on the stored tt curve), and the fault ``noise_margin_sf_case``.
   * - DR-38
     - costly
     - The budget for the next release assumed one Liberty corner's session would get cheaper by choosing the step cap by a run at half of it. The cap then in use, the larger of ramp/50 and stop/500, does not pass that comparison: at the slow-input, small-load entries a buffer's or inverter's output crosses 20 to 80% in four or five steps, and in a one-off comparison of the six cells below at tt, whose scripts are not kept, the slews moved by 0.55%, 1.7% and 1.8% when both terms were halved from ramp/25 and stop/60, ramp/50 and stop/125, and ramp/100 and stop/250.
     - The cap is the run's length over 500, and each table point runs only as long as its load needs after the ramp (the probe's tail scaled by the load, at least 4 FO4, doubled where an output still moves), so fast outputs get fine steps. Output crossings are read on a cubic through the samples either side. Against stop/1000 every delay, slew and pin charge of inv_1, nand2_1, nor2_1, aoi21_1, oai21_1 and buf_2 agrees within 0.5% and every energy within 0.5% or 0.005 fJ at tt and ss. A cap of stop/250 fails it on buf_2's slew (1.1%), so the cap buys accuracy, not CPU. The width rule for three nfets in series belongs to the next release's cells and is not built.
     - ``test_cap_agrees_with_half_of_it`` (tt and ss, the table's spot points), ``doc/step_cap.md`` (the whole table, ``make stepcap``), and CPU a cell and corner in ``doc/characterisation.md``.
   * - DR-39
     - costly
     - A held fixture costs as much as a switching one, so grouped transients cost G times one, and each group needs ``alterparam`` with ``reset``, which rebuilds the whole circuit (0.036 s at 80 transistors, 0.33 s at 320).
     - No grouped transients. Sources and loads are moved with ``alter`` on each source's pwl vector and each load, touching only what changes, and only the vectors that the measurements read are saved and written.
     - ``test_alter_repeats_the_reset_method`` (inv_1 and nand2_1 at tt against the same circuit driven through ``.param`` entries with ``alterparam`` and ``reset``, every entry within 0.5%), ``test_alter_moves_a_ramp_and_a_load_in_place``, and the CPU of each session by ngspice command in ``doc/characterisation.md``.
   * - DR-41
     - blocks a requirement
     - The specification's one session per corner was said to be kept, but the study testbed runs one session per cell and corner (DR-19, memory) and the tuner one per corner for each batch, and each session loads the models again.
     - One session per Liberty corner in characterisation. The study testbed keeps one per cell and corner for its memory, and the tuner one per corner for each batch, with the tt testbed and the tt margins in one circuit, a batch bounded by a count of testbed cases so that no session passes 1.5 GB, and never more ngspice processes than the cores the run may use. The model load of every session is counted in the CPU that ``doc/characterisation.md`` and ``doc/tuning.md`` report.
     - ``doc/characterisation.md`` (model load by session), ``doc/tuning.md`` (CPU by stage and peak memory), and the tuner's batch and core tests in ``tests/test_tuner_batches.py``.
   * - DR-42
     - costly
     - oai22_1 with a width step between its A and B groups (nfet_a 0.42, nfet_b 0.48, pfets 0.42 um) takes 7 sites and took 9.9 s to draw. At 6 sites the bridge fits, but neither of the output's two contact columns sits on a vertical track and the output has no nfet-row strap, so every attempt failed only when its pin was placed. The tuner draws each point over the area cap in its main process, and differential evolution on oai22_1's lattice, where 17,292 of 17,424 points have a step, draws about 500 of them, some 80 minutes of drawing.
     - Before its gap row is placed, a bridged attempt is refused unless an output contact column lies on a vertical track or the output's nfet-row strap spans one. The layouts of 50 points drawn from both lattices with seed 2 did not change, and the case above takes 3 s.
     - ``test_bridged_output_without_a_track_is_refused_early``
   * - DR-43
     - wrong result
     - Documents omitted that ss does not bound fs, margins hold at 25 C only, real edges slow lightly loaded cells past their tables, and tie outputs settle slowly after power-up.
     - README and datasheet state them.
     - Words only.
