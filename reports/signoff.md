# Sign-off summary

Run: `make check` at commit 8828882cd593, 2026-12-19 20:22 UTC.

Written by `make check` (tests/conftest.py). Each row: a check over every cell of the library; errors = failing cells (or rule hits); details name the first failure.

| check | cells | failing | first failure |
|---|---:|---:|---|
| CI time on 2 cores (reports/ci_time.md) | 1 | 0 |  |
| DRC klayout | 23 | 0 |  |
| DRC magic | 23 | 0 |  |
| ERR arcs ss_100C_1v60 | 4 | 0 |  |
| ERR arcs tt_025C_1v80 | 4 | 0 |  |
| ERR window search: the hint moves no result | 1 | 0 |  |
| LEF vs layout | 21 | 0 |  |
| LVS | 21 | 0 |  |
| Liberty bench capacitance | 30 | 0 |  |
| Liberty bench cell_fall | 22 | 0 |  |
| Liberty bench cell_leakage_power | 34 | 0 |  |
| Liberty bench cell_rise | 22 | 0 |  |
| Liberty bench clock_q_fall | 18 | 0 |  |
| Liberty bench clock_q_rise | 18 | 0 |  |
| Liberty bench err_cell_fall | 8 | 0 |  |
| Liberty bench err_cell_rise | 8 | 0 |  |
| Liberty bench err_fall_power | 8 | 0 |  |
| Liberty bench err_fall_transition | 8 | 0 |  |
| Liberty bench err_rise_power | 8 | 0 |  |
| Liberty bench err_rise_transition | 8 | 0 |  |
| Liberty bench err_window_end_fall | 8 | 0 |  |
| Liberty bench err_window_end_rise | 8 | 0 |  |
| Liberty bench err_window_start_after_err_fall | 2 | 0 |  |
| Liberty bench err_window_start_after_err_rise | 2 | 0 |  |
| Liberty bench err_window_start_fall | 8 | 0 |  |
| Liberty bench err_window_start_rise | 8 | 0 |  |
| Liberty bench fall_capacitance | 30 | 0 |  |
| Liberty bench fall_power | 30 | 0 |  |
| Liberty bench fall_transition | 30 | 0 |  |
| Liberty bench header criterion | 2 | 0 |  |
| Liberty bench header defaults | 2 | 0 |  |
| Liberty bench header inventory | 2 | 0 |  |
| Liberty bench header max_transition | 2 | 0 |  |
| Liberty bench header operating_conditions | 2 | 0 |  |
| Liberty bench header units | 2 | 0 |  |
| Liberty bench hold_fall | 18 | 0 |  |
| Liberty bench hold_rise | 18 | 0 |  |
| Liberty bench leakage | 30 | 0 |  |
| Liberty bench max_capacitance | 30 | 0 |  |
| Liberty bench max_transition | 30 | 0 |  |
| Liberty bench rise_capacitance | 30 | 0 |  |
| Liberty bench rise_power | 30 | 0 |  |
| Liberty bench rise_transition | 30 | 0 |  |
| Liberty bench setup_fall | 18 | 0 |  |
| Liberty bench setup_rise | 18 | 0 |  |
| Liberty bench timing_sense | 30 | 0 |  |
| Liberty bench: every numeric entry judged | 42 | 0 |  |
| Verilog model (iverilog, seq stimuli, SDF from the Liberty) | 20 | 0 |  |
| Verilog model = extracted cell (c-verilog-err) | 12 | 0 |  |
| Verilog model ERR = extracted, window ends +-30 ps | 8 | 0 |  |
| Verilog model delays = Liberty (SDF) | 6 | 0 |  |
| block DRC klayout | 1 | 0 |  |
| block DRC magic | 1 | 0 |  |
| block LVS | 1 | 0 |  |
| block SDC read back ss_100C_1v60 | 1 | 0 |  |
| block SDC read back tt_025C_1v80 | 1 | 0 |  |
| block STA ss_100C_1v60 | 1 | 0 |  |
| block STA tt_025C_1v80 | 1 | 0 |  |
| block: every row cell placed | 1 | 0 |  |
| committed view = rebuilt | 3 | 0 |  |
| function ss_100C_1v60 | 8 | 0 |  |
| function tt_025C_1v80 | 8 | 0 |  |
| originality | 21 | 0 |  |
| pin access (OpenROAD) | 17 | 0 |  |
| sequential function ss_100C_1v60 | 10 | 0 |  |
| sequential function tt_025C_1v80 | 10 | 0 |  |
| sta read_liberty | 1 | 0 |  |
| sta read_liberty (sequential) | 1 | 0 |  |
| sta setup/hold checks | 9 | 0 |  |
| yosys dfflibmap $_DLATCH_P_ | 1 | 0 |  |

## Damaged copies (each must be caught)

| damage | cell | check | caught |
|---|---|---|---|
| C-element pull-up always on at A | celem2_1 | sequential function ss_100C_1v60 | yes |
| C-element without hold | celem2_1 | Verilog model (iverilog) | yes |
| CLK->ERR arc removed | canarydff_1 | ERR arcs | yes |
| D->ERR arc removed | tdlat_1 | ERR arcs | yes |
| ERR never rises | edff_1 | Verilog model (iverilog) | yes |
| ERR on every edge | canarydff_1 | Verilog model (iverilog) | yes |
| ERR stuck low | razor_err_stuck | ERR window search | yes |
| LEF pin D moved 0.5 um off its shape | cgclat_1 | LEF vs layout | yes |
| LEF pin D moved 0.5 um off its shape | tpdicelat_1 | LEF vs layout | yes |
| LVS reference port order: clash_buf_2 | buf_2 | LVS | yes |
| LVS reference port order: extra_port_buf_2 | buf_2 | LVS | yes |
| LVS reference port order: gap_buf_2 | buf_2 | LVS | yes |
| LVS reference port order: gate_drain_fet | fet PCell | LVS | yes |
| LVS reference port order: missing_port_buf_2 | buf_2 | LVS | yes |
| LVS reference port order: not_a_number_buf_2 | buf_2 | LVS | yes |
| LVS reference port order: one_undeclared_buf_2 | buf_2 | LVS | yes |
| LVS reference port order: output_and_ground_inv_1 | inv_1 | LVS | yes |
| LVS reference port order: rails_tap | tap | LVS | yes |
| LVS reference port order: supplies_fill_1 | fill_1 | LVS | yes |
| LVS reference port order: undeclared_buf_2 | buf_2 | LVS | yes |
| LVS reference port order: wells_dlat_1 | dlat_1 | LVS | yes |
| Liberty header criterion held Q move unstated | header | Liberty bench | yes |
| Liberty header criterion held Q move x0.99 | header | Liberty bench | yes |
| Liberty header criterion held Q move x1.01 | header | Liberty bench | yes |
| Liberty header criterion push-out unstated | header | Liberty bench | yes |
| Liberty header criterion push-out x0.99 | header | Liberty bench | yes |
| Liberty header criterion push-out x1.01 | header | Liberty bench | yes |
| Liberty header criterion reference offset unstated | header | Liberty bench | yes |
| Liberty header criterion reference offset x0.99 | header | Liberty bench | yes |
| Liberty header criterion reference offset x1.01 | header | Liberty bench | yes |
| Liberty header criterion resolution unstated | header | Liberty bench | yes |
| Liberty header criterion resolution x0.99 | header | Liberty bench | yes |
| Liberty header criterion resolution x1.01 | header | Liberty bench | yes |
| SDC clock period +0.001 | block | STA read back | yes |
| SDC clock period -0.001 | block | STA read back | yes |
| SDC early derate +0.001 | block | STA read back | yes |
| SDC early derate -0.001 | block | STA read back | yes |
| SDC hold uncertainty +0.001 | block | STA read back | yes |
| SDC hold uncertainty -0.001 | block | STA read back | yes |
| SDC input delay +0.001 | block | STA read back | yes |
| SDC input delay -0.001 | block | STA read back | yes |
| SDC late derate +0.001 | block | STA read back | yes |
| SDC late derate -0.001 | block | STA read back | yes |
| SDC load +0.0001 | block | STA read back | yes |
| SDC load -0.0001 | block | STA read back | yes |
| SDC max capacitance +0.0001 | block | STA read back | yes |
| SDC max capacitance -0.0001 | block | STA read back | yes |
| SDC max transition +0.001 | block | STA read back | yes |
| SDC max transition -0.001 | block | STA read back | yes |
| SDC output delay +0.001 | block | STA read back | yes |
| SDC output delay -0.001 | block | STA read back | yes |
| SDC setup uncertainty +0.001 | block | STA read back | yes |
| SDC setup uncertainty -0.001 | block | STA read back | yes |
| a kit cell in the netlist | block | census | yes |
| all tap cells removed | block | DRC magic | yes |
| bench judging with held Q move 11 % of VDD | dlat_1 tt_025C_1v80 | Liberty bench | yes |
| bench judging with held Q move 9 % of VDD | dlat_1 tt_025C_1v80 | Liberty bench | yes |
| bench judging with push-out 11 % | dlat_1 tt_025C_1v80 | Liberty bench | yes |
| bench judging with push-out 9 % | dlat_1 tt_025C_1v80 | Liberty bench | yes |
| c-liberty-capacitance: every input pin's capacitance x0.5 | ss_100C_1v60 | Liberty bench | yes |
| c-liberty-capacitance: every input pin's capacitance x0.5 | tt_025C_1v80 | Liberty bench | yes |
| capacitance x0.5 at celem2_1 B | tt_025C_1v80 | Liberty bench | yes |
| capacitance x0.5 at edff_1 CLK | ss_100C_1v60 | Liberty bench | yes |
| capacitance x0.5 at inv_1 A | tt_025C_1v80 | Liberty bench | yes |
| capacitance x0.5 at tdlat_1 D | ss_100C_1v60 | Liberty bench | yes |
| capacitance x0.89 | inv_1 | Liberty bench | yes |
| capacitance x1.11 | inv_1 | Liberty bench | yes |
| cell_fall x0.89 | inv_1 | Liberty bench | yes |
| cell_fall x1.11 | inv_1 | Liberty bench | yes |
| cell_leakage_power x0.89 | inv_1 | Liberty bench | yes |
| cell_leakage_power x1.11 | inv_1 | Liberty bench | yes |
| cell_rise x0.89 | inv_1 | Liberty bench | yes |
| cell_rise x1.11 | inv_1 | Liberty bench | yes |
| clock_q_fall x0.89 | dlat_1 | Liberty bench | yes |
| clock_q_fall x0.89 | edff_1 | Liberty bench | yes |
| clock_q_fall x1.11 | dlat_1 | Liberty bench | yes |
| clock_q_fall x1.11 | edff_1 | Liberty bench | yes |
| clock_q_rise x0.89 | dlat_1 | Liberty bench | yes |
| clock_q_rise x0.89 | edff_1 | Liberty bench | yes |
| clock_q_rise x1.11 | dlat_1 | Liberty bench | yes |
| clock_q_rise x1.11 | edff_1 | Liberty bench | yes |
| data inverter driven by GATE | dlat_1 | sequential function tt_025C_1v80 | yes |
| default_max_transition +1e-5 | header | Liberty bench | yes |
| default_max_transition -1e-5 | header | Liberty bench | yes |
| ebpcell__inv_1 missing from the cell GDS | block | merge | yes |
| energy_window_short | edff_1 ss_100C_1v60 | Liberty bench | yes |
| err_cell_fall x0.89 | edff_1 | Liberty bench | yes |
| err_cell_fall x1.11 | edff_1 | Liberty bench | yes |
| err_cell_rise x0.89 | edff_1 | Liberty bench | yes |
| err_cell_rise x1.11 | edff_1 | Liberty bench | yes |
| err_fall_power x0.89 | edff_1 | Liberty bench | yes |
| err_fall_power x1.11 | edff_1 | Liberty bench | yes |
| err_fall_transition x0.89 | edff_1 | Liberty bench | yes |
| err_fall_transition x1.11 | edff_1 | Liberty bench | yes |
| err_rise_power x0.89 | edff_1 | Liberty bench | yes |
| err_rise_power x1.11 | edff_1 | Liberty bench | yes |
| err_rise_transition x0.89 | edff_1 | Liberty bench | yes |
| err_rise_transition x1.11 | edff_1 | Liberty bench | yes |
| err_window_end_fall +60 ps in the Liberty | canarydff_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_end_fall +60 ps in the Liberty | edff_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_end_fall +60 ps in the Liberty | tdlat_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_end_fall -60 ps in the Liberty | canarydff_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_end_fall -60 ps in the Liberty | edff_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_end_fall -60 ps in the Liberty | tdlat_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_end_fall entry +15 ps | edff_1 | Liberty bench | yes |
| err_window_end_fall entry -15 ps | edff_1 | Liberty bench | yes |
| err_window_end_rise +60 ps in the Liberty | canarydff_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_end_rise +60 ps in the Liberty | edff_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_end_rise +60 ps in the Liberty | tdlat_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_end_rise -60 ps in the Liberty | canarydff_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_end_rise -60 ps in the Liberty | edff_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_end_rise -60 ps in the Liberty | tdlat_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_end_rise entry +15 ps | edff_1 | Liberty bench | yes |
| err_window_end_rise entry -15 ps | edff_1 | Liberty bench | yes |
| err_window_start_after_err_fall +60 ps in the Liberty | canarydff_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_start_after_err_fall -60 ps in the Liberty | canarydff_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_start_after_err_fall entry +15 ps | canarydff_1 | Liberty bench | yes |
| err_window_start_after_err_fall entry -15 ps | canarydff_1 | Liberty bench | yes |
| err_window_start_after_err_rise +60 ps in the Liberty | canarydff_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_start_after_err_rise -60 ps in the Liberty | canarydff_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_start_after_err_rise entry +15 ps | canarydff_1 | Liberty bench | yes |
| err_window_start_after_err_rise entry -15 ps | canarydff_1 | Liberty bench | yes |
| err_window_start_fall +60 ps in the Liberty | canarydff_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_start_fall +60 ps in the Liberty | edff_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_start_fall +60 ps in the Liberty | tdlat_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_start_fall -60 ps in the Liberty | canarydff_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_start_fall -60 ps in the Liberty | edff_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_start_fall -60 ps in the Liberty | tdlat_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_start_fall entry +15 ps | edff_1 | Liberty bench | yes |
| err_window_start_fall entry -15 ps | edff_1 | Liberty bench | yes |
| err_window_start_rise +60 ps in the Liberty | canarydff_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_start_rise +60 ps in the Liberty | edff_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_start_rise +60 ps in the Liberty | tdlat_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_start_rise -60 ps in the Liberty | canarydff_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_start_rise -60 ps in the Liberty | edff_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_start_rise -60 ps in the Liberty | tdlat_1 tt_025C_1v80 | Verilog vs extraction (window sweep) | yes |
| err_window_start_rise entry +15 ps | edff_1 | Liberty bench | yes |
| err_window_start_rise entry -15 ps | edff_1 | Liberty bench | yes |
| every ebpcell__inv_4 removed | block | census | yes |
| factor 2: cell_fall table (edff_1 CLK->Q) | edff_1 | Liberty bench | yes |
| factor 2: cell_leakage_power (dlat_1) | dlat_1 | Liberty bench | yes |
| factor 2: default_max_transition (header) | header | Liberty bench | yes |
| factor 2: err_window_end_fall (tdlat_1) | tdlat_1 | Liberty bench | yes |
| factor 2: max_capacitance (buf_2 X) | buf_2 | Liberty bench | yes |
| factor 2: max_transition (inv_1 A) | inv_1 | Liberty bench | yes |
| factor 2: nom_voltage (header) | header | Liberty bench | yes |
| factor 2: rise_power table (buf_4 A->X) | buf_4 | Liberty bench | yes |
| fall_capacitance x0.89 | inv_1 | Liberty bench | yes |
| fall_capacitance x1.11 | inv_1 | Liberty bench | yes |
| fall_power x0.89 | inv_1 | Liberty bench | yes |
| fall_power x1.11 | inv_1 | Liberty bench | yes |
| fall_transition x0.89 | inv_1 | Liberty bench | yes |
| fall_transition x1.11 | inv_1 | Liberty bench | yes |
| garbled: time_unit 1ps (header) | header | Liberty bench | yes |
| hold_fall entry +1 ps | dlat_1 | Liberty bench | yes |
| hold_fall entry -1 ps | dlat_1 | Liberty bench | yes |
| hold_rise entry +1 ps | dlat_1 | Liberty bench | yes |
| hold_rise entry -1 ps | dlat_1 | Liberty bench | yes |
| implant island widened to the cell edge | dlat_1 | abutment array DRC klayout | yes |
| internal node cut | cgclat_1 | LVS | yes |
| internal node cut | edff_1 | LVS | yes |
| kit buf_2 (M90) in our buf_2 frame | buf_2 | originality XOR | yes |
| kit cell copied as ours | sky130_fd_sc_hd__buf_2 | originality XOR | yes |
| kit cell copied as ours | sky130_fd_sc_hd__conb_1 | originality XOR | yes |
| kit cell copied as ours | sky130_fd_sc_hd__inv_1 | originality XOR | yes |
| kit conb_1 (R0) in our tiehi frame | tiehi | originality XOR | yes |
| kit dfxtp_1 (M0) in our edff_1 frame | edff_1 | originality XOR | yes |
| kit dlxtp_1 (R0) in our dlat_1 frame | dlat_1 | originality XOR | yes |
| kit inv_1 devices in our inv_1 frame (c-xor-reframed-kit) | inv_1 | originality XOR | yes |
| kit inv_1 in our frame, diffusion added: share 0.2497 (LIMIT 0.25) | inv_1 | originality XOR | yes |
| kit inv_1 in our frame, diffusion moved: share 0.2493 (LIMIT 0.25) | inv_1 | originality XOR | yes |
| kit inv_1 in our frame, poly added: share 0.2496 (LIMIT 0.25) | inv_1 | originality XOR | yes |
| kit inv_1 in our frame, poly moved: share 0.2492 (LIMIT 0.25) | inv_1 | originality XOR | yes |
| kit nand2_1 (R180) in our inv_2 frame | inv_2 | originality XOR | yes |
| kit nor2_1 (R90) in our dicelat_1 frame | dicelat_1 | originality XOR | yes |
| latch groups removed | all latches | yosys dfflibmap | yes |
| latch made edge-triggered | dlat_1 | Verilog model (iverilog) | yes |
| latch_as_ff | kit-built test flop | flop/ERR bench tt_025C_1v80 | yes |
| leakage x0.89 | inv_1 | Liberty bench | yes |
| leakage x1.11 | inv_1 | Liberty bench | yes |
| leakage_default_gmin | inv_1 tt_025C_1v80 | Liberty bench | yes |
| li1 spacing one grid step under li.3 | inv_1 | DRC klayout | yes |
| li1 spacing one grid step under li.3 | inv_1 | DRC magic | yes |
| li1 spacing one grid step under li.3 | inv_2 | DRC klayout | yes |
| li1 spacing one grid step under li.3 | inv_2 | DRC magic | yes |
| max_capacitance +1e-06 | inv_1 | Liberty bench | yes |
| max_capacitance -1e-06 | inv_1 | Liberty bench | yes |
| max_transition +1e-05 | inv_1 | Liberty bench | yes |
| max_transition -1e-05 | inv_1 | Liberty bench | yes |
| met1 obstruction over pin A | inv_1 | pin access (OpenROAD) | yes |
| met1 obstruction over pin D | tdlat_1 | pin access (OpenROAD) | yes |
| met2 sliver under m2.1 | block | DRC klayout | yes |
| met2 sliver under m2.1 | block | DRC magic | yes |
| min for max: max_transition holds the least slew index (edff_1 CLK) | edff_1 | Liberty bench | yes |
| min for max: non_unate D->ERR cell_rise holds the better input edge (edff_1) | edff_1 | Liberty bench | yes |
| min for max: setup entry holds the failing end of the bracket (edff_1) | edff_1 | Liberty bench | yes |
| misspelt timing_sense | ebpcell__tt_025C_1v80.lib | sta read_liberty | yes |
| model without its SDF | canarydff_1 canary_x1.0_d1 ss | Verilog vs extraction | yes |
| model without its SDF: zero delay | inv_1 | Verilog delays | yes |
| nom_voltage +1e-5 | header | Liberty bench | yes |
| nom_voltage -1e-5 | header | Liberty bench | yes |
| non_unate_one_edge | edff_1 tt_025C_1v80 | Liberty bench | yes |
| nonzero: default_output_pin_cap 0.002 pF (header) | header | Liberty bench | yes |
| only contact of an input removed | buf_4 | LVS | yes |
| only contact of an input removed | dlat_1 | LVS | yes |
| output stage n and p swapped | buf_4 | function ss_100C_1v60 | yes |
| poly spacing one grid step under poly.2 | celem2_1 | DRC klayout | yes |
| poly spacing one grid step under poly.2 | celem2_1 | DRC magic | yes |
| poly spacing one grid step under poly.2 | dlat_1 | DRC klayout | yes |
| poly spacing one grid step under poly.2 | dlat_1 | DRC magic | yes |
| pull-up removed | inv_1 | function tt_025C_1v80 | yes |
| razor_err_stuck | kit-built test flop | flop/ERR bench tt_025C_1v80 | yes |
| removed: capacitance (celem2_1 A) | celem2_1 | Liberty bench | yes |
| rise_capacitance x0.89 | inv_1 | Liberty bench | yes |
| rise_capacitance x1.11 | inv_1 | Liberty bench | yes |
| rise_power x0.89 | inv_1 | Liberty bench | yes |
| rise_power x1.11 | inv_1 | Liberty bench | yes |
| rise_transition x0.89 | inv_1 | Liberty bench | yes |
| rise_transition x1.11 | inv_1 | Liberty bench | yes |
| routed met2 wire cut | block | LVS | yes |
| setup/hold groups removed | canarydff_1 | sta setup/hold checks | yes |
| setup/hold searched with held Q move 11 % of VDD | dlat_1 tt_025C_1v80 | Liberty bench | yes |
| setup/hold searched with held Q move 9 % of VDD | dlat_1 tt_025C_1v80 | Liberty bench | yes |
| setup/hold searched with push-out 11 % | dlat_1 tt_025C_1v80 | Liberty bench | yes |
| setup/hold searched with push-out 30 % | dlat_1 tt_025C_1v80 | Liberty bench | yes |
| setup/hold searched with push-out 30 % | edff_1 ss_100C_1v60 | Liberty bench | yes |
| setup/hold searched with push-out 9 % | dlat_1 tt_025C_1v80 | Liberty bench | yes |
| setup_fall entry +1 ps | dlat_1 | Liberty bench | yes |
| setup_fall entry -1 ps | dlat_1 | Liberty bench | yes |
| setup_rise entry +1 ps | dlat_1 | Liberty bench | yes |
| setup_rise entry -1 ps | dlat_1 | Liberty bench | yes |
| ss SDF on the tt extraction | canarydff_1 canary_x1.0_d1 | Verilog vs extraction | yes |
| ss_100C_1v60 timed with the nom SPEF | block | STA RC corner | yes |
| sum for mean: cell_leakage_power holds the states' sum (celem2_1) | celem2_1 | Liberty bench | yes |
| swapped edge: cell_rise<->cell_fall (inv_1 A->Y) | inv_1 | Liberty bench | yes |
| swapped edge: err_window_start_rise<->err_window_start_fall (tdlat_1) | tdlat_1 | Liberty bench | yes |
| swapped edge: rise<->fall_constraint (dlat_1 setup) | dlat_1 | Liberty bench | yes |
| table row missing | ebpcell__tt_025C_1v80.lib | sta read_liberty | yes |
| taps of all rows but the first removed | block | tap coverage | yes |
| tie-low pull-down removed | tielo | function ss_100C_1v60 | yes |
| truncated file | ebpcell__tt_025C_1v80.lib | sta read_liberty | yes |
| tt SDF on the ss extraction | canarydff_1 canary_x1.0_d1 | Verilog vs extraction | yes |
| tt_025C_1v80 timed with the max SPEF | block | STA RC corner | yes |
| two cells overlapping | block | router violations | yes |
| two inverter inputs swapped in the netlist | block | LVS | yes |
| unjudged: a numeric header attribute added (default_max_capacitance) | header | Liberty bench | yes |
| unjudged: capacitance_range added to one pin (edff_1 D) | edff_1 | Liberty bench | yes |
| unjudged: fanout_load added to one pin (inv_1 A) | inv_1 | Liberty bench | yes |
| weak tie-high device (L 0.15 -> 15 um) | tiehi | function tt_025C_1v80 | yes |
| wrong history: err_window_start_fall holds the start after a flagged cycle (canarydff_1) | canarydff_1 | Liberty bench | yes |
| wrong sense: negative->positive_unate (inv_1 A->Y) | inv_1 | Liberty bench | yes |
| wrong sense: positive->negative_unate (buf_2 A->X) | buf_2 | Liberty bench | yes |

## Characterisation cost (issue 25)

Two builds of all 21 cells at tt_025C_1v80 and ss_100C_1v60 from clean, one after the other on the
same 2 cores (`taskset -c 6,7`) of one 8-core machine of this kind (AMD EPYC; the other cores busy
with other runs), 2026-12-17: `build_library(out=DIR)` (what `ebpcell build --out DIR` runs), every
deck's ngspice CPU seconds from wait4 as `ebpcell.char.spice` records them (build/cost.json; the
first build's decks classed by kind with its own code). This section is kept as it is by `make check`.

| build | commit | decks | ngspice CPU-s | Liberty step, wall |
|---|---|---:|---:|---:|
| before | baa8ca2 | 730 | 4906 | 2809 s |
| after | 5a2381e | 148 | 1843 | 933 s |

By deck kind (`python -m ebpcell.costs BEFORE/cost.json AFTER/cost.json`):

| deck kind | decks before | CPU-s before | decks after | CPU-s after | after / before |
|---|---:|---:|---:|---:|---:|
| hold search | 18 | 1586 | 18 | 278 | 0.18 |
| setup search | 18 | 1512 | 18 | 371 | 0.25 |
| edge arcs | 286 | 948 | 23 | 608 | 0.64 |
| NLDM | 246 | 300 | 21 | 153 | 0.51 |
| ERR arcs | 48 | 190 | 8 | 155 | 0.81 |
| pin energy | 72 | 185 | 18 | 89 | 0.48 |
| sequential function | 20 | 93 | 20 | 93 | 1.00 |
| leakage | 20 | 90 | 20 | 95 | 1.06 |
| function and leakage (DC) | 2 | 1 | 2 | 1 | 1.03 |
| **all** | 730 | 4906 | 148 | 1843 | 0.38 |

The target, 1,500 CPU-s, is not met: the unmet-target list holds `cost.liberty_cpu` (1843).
