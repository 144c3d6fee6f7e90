# The project's review table

One row for each finding of the design review (*Design review of the architecture*, the shared review
of 2026-12-20; R11 to R15 are its second round, on the filter's circuit; R16 to R20 its third, on the
filter's local loops and its operating range), naming the test or run that covers it here, or the later
step that will. "Run" names a `signoff run` or a pytest test; the figures quoted come from the runs named.

| id | finding | covered by | status |
|---|---|---|---|
| R1 | mismatch rows sized at the limit | tlquad sized to 3 sigma_pred <= (3% - \|mean\|)/1.35 by the hand calculation in `doc/tlquad.md` ("Sizes and why"); judged by the row `loop_error` of `signoff run signoff/tlquad_sky130.toml` on the extracted netlist (mean 0.12 %, s 0.63 % over 40 seeds, worst 2.00 % against 3 %; bench as mended by issue 7). A_VT and A_beta from the project's own extraction on signoff's model set (`make extract`, `kits/*/*.toml`, doc/extraction.md): nfet_01v8 A_VT = 3.45 mV um against the architecture's 3.6 (640 samples an area at four areas; held to a Monte Carlo pair by hand in `tests/test_pelgrom.py::test_a_vt_against_a_pair_by_hand` and to the card in `test_nfet_a_vt_against_the_model_card`); the sizer (issue 8) sizes to 3 sigma_pred <= (target - \|mean_pred\|)/1.35 from those parameters: the quad's unit is now the sizer's (`designs/tlquad.toml`, `make design`; doc/sizing.md), held by `tests/test_size.py::test_target_binds_the_quad` and `test_the_quad_by_hand`, signed off (loop_error -2.06 to 2.28 % over 40 seeds) and held against 300 samples by `make check-size` in CI (SKY130 extracted: ratio 0.947; SG13G2 schematic: 0.933); the filter's rows: later (`loglpf_*:*`). | tlquad: met; extraction and sizer: done; filter: pending |
| R2 | drain-induced shift on the dc path | the loop bench holds all four drains at one voltage through 0 V sources (`benches/tlquad_loop.sp`; `tests/test_bench.py::test_bench_reads_vdd_and_holds_drains_alike`). The mirror figure reproduced once: `tests/test_review_runs.py::test_r2_mirror_copies_high` (W = L, 10 nA, output at 0.9 V: +5.61% at L = 10 um and +5.63% at L = 20 um, diode at 0.398 V; the architecture measured +6.3% and +5.7% with the diode at about 0.3 V), held against a second simulation (`test_r2_against_a_second_simulation`, a lone device stepped from 0.398 to 0.9 V) and against equal drains (`test_r2_equal_drains_copy_true`, under 0.1%). The filter's copies: later, with the sizer's DIBL mean (`conloop:size`). | bench and mirror: done; filter: pending |
| R3 | `m` does not scale SKY130 mismatch | `tests/test_review_runs.py::test_r3_mult_scatters_like_four_units`: 40 seeds, sigma of one `m = 4 mult = 4` nfet over that of four separate units = 1.28 (bound 0.7 to 1.4); `test_r3_m_alone_keeps_one_units_sigma`: `m = 4` alone gives 2.17 times, outside the bound, so the check can fail. With 200 seeds (one run by hand of `conloop.review.mult_mismatch`, not a test) the ratios were 1.05 and 1.92. The kit map writes `mult` equal to `m` (`tests/test_generate.py::test_sky130_models_units_and_mult`). `signoff extract` writes the quad's 27 unit fingers as 27 separate devices with no `m` (each its own mismatch draw); LVS of that netlist against the schematic's `m = 6 mult = 6` passes ("5 devices and 13 ports match") in `signoff run signoff/tlquad_sky130.toml`. SG13G2's `m` (issue 3): the model draws delvto and factuo with sigma over sqrt(m W L), so one instance written `m = 4` scatters like four units: `tests/test_review_runs.py::test_r3_sg13g2_m_scatters_like_four_units`, 40 seeds of 16 x 20 um units, sigma ratio 0.91 (bound 0.7 to 1.4), and one unit against four gives 2.05, outside the bound (`test_r3_sg13g2_check_can_fail`: what an `m = 4` instance would keep if its draw did not scale with `m`); with 200 seeds, one run by hand and not a test, 0.95 and 2.01. SG13G2 draws W and L with absolute sigmas (4 and 2 nm) besides, not scaled by area or `m` (`conloop.pelgrom`, doc/extraction.md). | done |
| R4 | gate load on the capacitor nodes | `conloop synth` sets node totals (doc/synthesis.md, "Node totals"): the gates on X (MA, MoB, MoC) and Y (Mout, MoA, Mb2) at the units' IC and V_SB from the measured C_gg (`kits/<kit>/caps.toml`, `python -m conloop.caps`; SKY130's nfet 2.55 to 3.98 fF/um2 over IC 0.0001 to 0.03; `tests/test_caps.py`), whole MIM units for the rest so that C1_total = 2 C2_total (SKY130 1.9991, SG13G2 2.0133 at 1 kHz), the MIM at least two thirds of each node or a refusal naming the least Iq (`tests/test_synth.py::test_the_mim_share_just_past_its_limit`: 36 nA passes on SKY130, 35 nA fails), and the cutoff predicted from the totals (`test_predicted_bias_meets_the_cutoffs_and_the_rows`, all three bias points). The SKY130 gates are 12.10 pF of C2's 36.46 pF; without them the same bias would put f_c at 1483 Hz, Q 0.78. On SG13G2 the gates' tunnelling current, not their capacitance, sets Iq (doc/synthesis.md, "Gate leakage on the capacitor nodes"). The architecture's 1.26 pF for a 400 um2 gate at 10 nA reads 1.48 pF on the model (`tests/test_caps.py::test_architecture_gate_load`). Source-node capacitors weighed: doc/synthesis.md, "Capacitors on gates or on sources" (`test_capacitor_study_by_hand`). Held against the filter's simulation: later (`conloop:predict:cutoff`). | synthesis: done; simulation: pending |
| R5 | half-area capacitor fault | `conloop synth` prints and writes (`predict/loglpf_<kit>.toml` [faults]) the cutoff with C2's MIM halved and its gates kept: SKY130 1444 Hz (1.444 times, Q 0.866), SG13G2 1604 Hz (1.604 times); 1.799 times without gate loads, held against the -3 dB formula by hand (`tests/test_synth.py::test_fault_predictions`). The benches read the committed bias file, which fault builds never remake (architecture, section 6). The planted fault and its run: later (`conloop:fault:half_area_capacitor`). | prediction: done; fault: pending |
| R6 | half-width fault on the wrong device | the sympy dc sensitivities (`tests/test_synth.py::test_dc_sensitivities_read_off_the_equations`): loop A's devices have 0 (a loop-A fault moves f_c and Q, not the gain), loop B's input diode Min -1 and its output Mb1 +1, so half width gives **+6.02 dB** on Min and -6.02 dB on Mb1 (`test_fault_predictions`; `predict/loglpf_<kit>.toml` [faults]). The review's -6.02 dB for the input device follows the thesis's inverse lambda under eq. 2.14; doc/synthesis.md, "The fault predictions", says why the input device's sign is +. Either sign fails the gain row (+-1.5 dB). The planted fault and its run: later (`conloop:fault:half_width_loop_device`). | prediction: done; fault: pending |
| R7 | prediction tests before the run they read | `make check-predict` after the filter's `signoff run`: later (`conloop:predict:*`) | pending |
| R8 | SG13G2 diodes in triode at nA | the W/L for VDS = VGS >= 4 U_T at 10 nA, extracted (`kits/sg13g2/sg13_lv_nmos.toml` [weak.diode], `make extract`): a 10 nA diode of W = L = 10 um sits at 57 mV (2.2 U_T), and W/L <= 0.381 at L = 10 um keeps it at 4 U_T or more (the review expected about 0.25); the pmos stays above 4 U_T up to W/L = 1, the card's widest W. The search is tested in both orders and past its range (`tests/test_weak.py::test_search_in_both_orders_and_its_sense`, `test_search_beyond_and_below_its_range`). The sizer holds every diode's W/L under that bound scaled by its current (`src/conloop/size.py`): `tests/test_size.py::test_sg13g2_diode_binds` (a 10 nA mirror on SG13G2: W/L = 0.3806 against 0.381, the diode binding) and `test_sg13g2_diode_at_3pct_cannot_be_met_and_says_by_how_much` (at 3 % the capped diode can't meet the target: the sizer refuses, 285 % over; doc/sizing.md) The filter's diodes (`conloop synth`, doc/synthesis.md): on SKY130 the input diode Min is held to the bound, which the sizer now carries past the extraction's search where the diode still sat above 4 U_T (46 times on the nfet; `tests/test_size.py::test_diode_bound_beyond_the_search_is_carried_by_the_weak_inversion_law`); on SG13G2 every diode of the filter is under 4 U_T at its nA (the pmos mirror's diode bound falls under its IC_max bound), so the filter file asks lifted diodes there (`lifted_diodes = true`) and the sizer holds no diode bound: the generator must lift them, and the benches will show the diodes' V_DS. | extraction and sizer: done; the filter's diodes: sized, SG13G2's lifting pending (conloop:generator) |
| R9 | moderate inversion at the top of the range | the sizer's IC_max at the largest current, and the prediction at three bias points: later (`conloop:size`, `conloop:predict:cutoff`). The specific current a square is extracted (`make extract`, doc/extraction.md): 1097 nA for nfet_01v8 at W = L = 10 um (769 to 1150 over its 48 bins), with the table of n against IC from 0.001 to 0.3 that shows the drift the sizer must bound. The quad's units (16 x 20 um, W/L = 0.8) run at 1.67 nA, IC = 1.67 / (0.8 x 1097) = 0.0019, and 2.5 nA at the top of the +-0.5 swing, IC = 0.0028. The sizer holds IC <= IC_max at each device's largest current over the signal range and at the coldest and hottest corner, with I_spec scaled by the extracted temperature table (`kits/*/*.toml` [weak.temperature]): `tests/test_size.py::test_ic_max_binds_at_100_times_the_currents` (the quad at 100 times the currents: W/L = 2.36 bound, IC = 0.1000 at M1, m = +0.5, -40 C), `test_ic_max_just_under_a_devices_worst_fails`, `test_ic_worst_picks_the_temperature_in_both_orders`. The prediction at three bias points: later (`conloop:predict:cutoff`). The filter (`conloop synth`): its loop files carry the bias over the tuning range with the PTAT scale (t = 0.22 to 3.89 times the 1 kHz currents on SKY130) and the sized input (0.9 Iq over frequency and phase, cos and sin in the loop expressions), so each loop's IC_max holds at the 3 kHz bias, 85 C and the signal's peak (`loops/loglpf_*_<kit>.toml`); the prediction takes n at each bias point's IC from the extracted table (SKY130: 1.411, 1.439, 1.486 at 300 Hz, 1 kHz, 3 kHz; the 3 kHz bias is 3.23 times the 1 kHz one, not 3), held against the loops' own -3 dB point at all three points (`tests/test_synth.py::test_predicted_bias_meets_the_cutoffs_and_the_rows`). Held against the filter's Monte Carlo: later (`conloop:predict:cutoff`). | extraction, sizer and prediction: done; against simulation: pending |
| R10 | a loop's quiescent error from unequal current densities | the quad's rows are judged at loop B's currents (10, 20 and 5 nA) with the drawn ratio lambda = 1/4, units in counts 6:12:1:2: `loop_error_corners` within 5e-6 % at all five corners on the extracted netlist (`signoff run signoff/tlquad_sky130.toml`, 2026-12-20). The drift that makes unequal densities err is extracted: nfet_01v8's n from 1.47 at IC 0.001 to 1.68 at IC 0.1 (`kits/sky130/nfet_01v8.toml` [weak.reference], doc/extraction.md). The bench can fail: `tests/test_bench.py::test_bench_can_fail_with_equal_devices` (four equal devices, lambda = 1: +4.49%, past the 1% row). The +-0.9 swing is a stretch row (-1.77 to -4.89 % over corners, on `signoff/pending` as `conloop:stretch:tlquad_sky130:loop_swing_full`), the binding +-0.5 swing is met (-0.49 to -0.81 %). | done |
| R11 | SG13G2: Mb2's drain on X has no V_DS | the SG13G2 netlist (`cells/sg13g2/loglpf.spice`, the generator's `lifted` style): Mb2 feeds a pmos diode Pb2d, whose copy Pb2c drives a dense nmos pair on vss (Nb2d, Nb2c) that sinks I_b2 from X; N2o stands on a second rail V_M. The op bench's check at tt holds every matched device's V_DS at 4 U_T or over, Mb2's among them (least V_DS - 4 U_T 0.052 V, doc/loglpf.md, "SG13G2"; `tests/test_loglpf_benches.py::test_real_op_bench_passes_at_tt_on_sg13g2`); the branch is in the supply budget (19.6 I_o, `tests/test_loglpf.py::test_supply_units_are_the_netlists_branches_from_vdd`). Its devices in the offset, its corners: the SG13G2 schematic issue. | tt: done; corners and offset: pending (`loglpf_sg13g2:*`) |
| R12 | SG13G2: a low-voltage-cascode lift lowers a diode's V_DS | no low-voltage-cascode lift on SG13G2: Nd's and Min's gates are driven by thick-oxide followers (Fd, Fin, W 30 L 1) from their drains, each loaded by a sink copied from the V_M reference, so each drain sits a follower's V_GS (about 0.37 V at tt) over its gate; the pmos diodes are plain (V_SG about 0.2 V at tt). Held at tt by the op bench's check (above). At ff_hot the pmos diodes' 0.08 V will need lifts too; the SG13G2 schematic issue. | tt: done; corners: pending (`loglpf_sg13g2:*`) |
| R13 | SG13G2: lifts that work break supply_3k | the budget with every lift, printed line by line by the generator (`python -m conloop.loglpf budget sg13g2`, `make netlist`): 19.6 I_o, 0.884 uA at the 3 kHz bias and 85 C (followers 0.1 I_o each, the I_b2 mirror I_o, four rail branches 0.1 I_o each), held to the op bench's idd at tt within 5 % (`tests/test_loglpf.py::test_op_bench_supply_within_5pct_of_the_budget`, +0.96 %). The followers' poles against their currents (the review's 2.6 I_o for poles at 8 f_c) are not yet in a prediction: the SG13G2 schematic issue and the prediction issue. | budget: done; poles: pending (`conloop:predict:cutoff`, `loglpf_sg13g2:*`) |
| R14 | mirror and input poles missing from the prediction | the generator writes each capacitor node's and each mirror diode node's gates and drains to `cells/<kit>/loglpf_loads.toml` (`tests/test_loglpf.py::test_loads_gates_are_the_devices_gated_there`, `test_capacitor_nodes_gates_are_the_designs`, `test_mim_on_x_is_c2_and_on_y_is_c1`). The simulated cutoffs sit 31.6 to 57.3 % over the prediction at tt (`make demo`; `signoff run signoff/loglpf_sky130.toml`, 2026-12-20): the mirrors' poles, and more, C_gs bootstrapped by the servos and two gates coupling X to Y (doc/loglpf.md, "Findings"); four attempts by hand show where the repair lands (doc/loglpf.md, "Attempts on the cutoff and peaking rows"). The prediction's repair and its check against the simulation: the prediction issue. | loads file: done; prediction: pending (`conloop:predict:cutoff`; the fc and peaking rows on signoff/pending) |
| R15 | the offset budget has no room for the drain-induced mean | the op bench prints each +-1 device's V_DS beside its partner's and their sums with the offset's signs (`vds_<device>_v`, `vds_sum_n_mv`, `vds_sum_p_mv`; `tests/test_loglpf_benches.py` on stand-in cells): on SKY130 every nmos loop drain sits under a cascode and every pmos unit is a self-cascode, so the sums are -3.9 to 11.8 mV (nmos) and -2.9 to 9.8 mV (pmos) over the corners, against about 0.49 V by hand for the same circuit with no cascodes (doc/loglpf.md, "Drains"); offset_corners -0.258 to 0.463 % and offset 3 sigma -3.34 to 3.64 % (`signoff run signoff/loglpf_sky130.toml`, 2026-12-20). The synthesis's mean from the extracted DIBL at those voltages, and its budget: the prediction issue (`conloop:predict:offset`). SG13G2's drains differ by up to 0.5 V (doc/loglpf.md, "SG13G2"): its schematic issue. | SKY130 drains: done; the mean in the synthesis: pending |
| R16 | stabilising the rail by lowering its crossover fails the roll-off row | the loop-gain bench (`benches/loglpf_loop.sp`, `python -m conloop.loopgain`, signoff's bench `loop`) breaks the rail at its shunt's gate and judges it by the project's rows `loop_pm_*` and `loop_gm_*` at the three bias points; the rail's phase now comes from a lead that tracks the bias (a 55 fF MIM from dl to a small diode fed I_o / 8 by a pmos of the unit's length: its 1 / g_m, 20.5 to 23.5 MOhm over the corners, puts the zero at 123 to 141 kHz against a crossover of 244 to 277 kHz at the 1 kHz bias), with the sense device's g_m doubled (Pr at two units) and the shunt drawn small, not from a lower crossover: rail PM 52.6 to 60.9 degrees and GM 28.9 dB or more at every corner and bias point against 15.0 to 20.4 degrees before; roll-off 42.2 to 45.1 dB at the 1 kHz bias and 42.8 to 45.4 / 41.2 to 44.5 dB at the 300 Hz / 3 kHz bias (the project's rows `rolloff_300`, `rolloff_3k`, the ac bench's `atten_10fc_300_db`, `atten_10fc_3k_db`), against 44.6 to 47.0 dB before (`signoff run signoff/loglpf_sky130.toml`, 2026-12-21, and the same bench on f823284's cell in a worktree, 2026-12-21). What was tried and why each failed: doc/loglpf.md, "The rail's loop". The rail's resonance in the supply's coupling (2.35 to 3.23 % of Iq per 10 mV at 245 to 275 kHz) is gone and its ringing after a step with it (`make step`, `benches/loglpf_supply.sp`, before and after, 2026-12-21). The bench's computation: a hand case through the bench (`tests/test_loopgain.py::test_hand_case_through_the_bench`, PM 39.295 degrees and GM 17.775 dB by hand) and the rail's and servo B's closed-loop step overshoot on the real cell (`tests/test_loopgain_step.py`, within 6 degrees at tt). | met on the schematic; after extraction: the layout issue |
| R17 | the servos' margins fall with the bias; the 300 Hz bias is not judged | every loop is judged at the 300 Hz, 1 kHz and 3 kHz bias at every corner (the rows `loop_pm_300/_1k/_3k`, `loop_gm_300/_1k/_3k`); the servos' least margins were at the 1 kHz bias and ff_cold (servo B 10.1 dB and 50.0 degrees, servo C 49.7 degrees; at the 300 Hz bias 11.4 dB and 54.2 degrees), so their MIMs went from 2 to 2.5 pF: at least 56.5 degrees and 12.0 dB at every corner and bias point (`signoff run signoff/loglpf_sky130.toml`, 2026-12-21; before: the same bench on f823284's cell). The bias the cutoff-model issue will set moves every crossover again: its done-when carries these rows. | met on the schematic at today's bias; at the cutoff model's bias: that issue |
| R18 | headroom fails at ff_hot at the 300 Hz bias, where nothing looks | the op bench (`benches/loglpf_op.sp`) judges its check at the 300 Hz, 1 kHz and 3 kHz bias at every corner and prints each margin at each (`vds_margin_<b>_v`, `cascode_margin_<b>_v`, `servo_margin_<b>_v`); run at the 300 Hz bias on the circuit before this change it found Min_c 48 mV under 4 U_T at ff_hot and 21 mV at ss_hot, and the bias mirror's Np, Nq, N2o 15 to 20 mV under at ff_hot (op runs by hand, 2026-12-21). V_L and dV could not close it: V_DS(Min) + V_DS(Min_c) = V_GS(Min), 0.222 V (7.2 U_T) there, and V_L reaches V_GS(Min) only through the body effect while the old V_L fell to 0.041 V there; V_L now stands on a reference of its own (a dense core diode against a low-threshold sense, 0.20 to 0.34 V, rising with temperature) and the bias cascodes are sparser (16 x 2): least margins over the corners and bias points 8.3 mV matched (ff_cold's dV), 15.2 mV held (Min_c at ff_hot, 300 Hz), 37.4 mV servos (`signoff run signoff/loglpf_sky130.toml`, 2026-12-21; doc/loglpf.md, "The input diode's headroom", with the follower lift weighed and why not). Min's and Mout's drains stay matched (V_DS 0.130 / 0.131 V at tt). Tests: a case just under each margin at the 300 Hz bias alone fails (`tests/test_loglpf_benches.py`, placement `300_alone`); the reference's structure (`tests/test_loglpf.py::test_sky130_rail_sense_stands_on_its_own_reference`). At two thirds of the 300 Hz bias Min_c is 3.7 mV under at ff_hot (an op run by hand): the cutoff-model issue's bias must hold it. | met on the schematic at today's bias; after extraction: the layout issue |
| R19 | THD at 100 Hz grows as the bias falls | THD at 100 Hz is met at the 1 kHz bias and fails the 1 % row at the 300 Hz bias at every corner. The thd bench (`benches/loglpf_thd.sp`, output Iq / 2) judges the specification's row at the 1 kHz bias: 0.441 to 0.495 % (`signoff run signoff/loglpf_sky130.toml`, 2026-12-21). The same bench with the 300 Hz bias in a copy gives 1.40 % (ff_hot) to 1.82 % (ss_cold), the second harmonic 1.33 to 1.72 % of the fundamental, and with the 3 kHz bias 0.168 to 0.192 %; half the time step moves ss_cold's 1.824 % by 0.04 % of itself (runs by hand, 2026-12-21, the five corners of the signoff run). No bench prints THD at the three bias points yet, and the synthesis does not weigh the mirror pole against the cutoff. | 1 kHz bias: met; 300 Hz bias: fails |
| R20 | power-up and the op fallback sized for the 1 kHz bias | signoff's command bench `powerup` (`python -m conloop.powerup sky130`, `benches/loglpf_powerup_bias.sp`): at each bias point the operating point as the op bench finds it, then the start from a dead supply to t_end = t_start_ms_na / ibias_na (300 ms nA, from the circuit file through the generated include), judged by the project's rows `powerup_settle_<b>`, `powerup_state_<b>`, `powerup_out_<b>`, `powerup_tail_<b>` at ss_cold and ff_hot: the start ends at 0.19 / 0.24 / 0.29 of its run at ss_cold (16.9 / 6.0 / 2.2 ms at the 300 Hz / 1 kHz / 3 kHz bias), every net within 4.1e-3 mV of the operating point (`signoff run signoff/loglpf_sky130.toml`, 2026-12-21). Every bench's optran fallback lasts in proportion to 1 / ibias from the same time scale (the op bench's one for each bias point). Tests: `tests/test_powerup.py` (the settling time against a first-order RC by hand, a stand-in latch ending in its other state fails, each row just past its limit, the largest net in both orders, refused inputs). | met on the schematic; after extraction: the layout issue |
