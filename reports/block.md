# Block: a routed, signed-off layout from ebpcell cells only

**Sign-off: PASS**

Written by `make -C block` (ebpcell.block.report) from the files of one run; the flow is block/Makefile (yosys, OpenROAD, KLayout merge, Magic + KLayout DRC, netgen LVS, OpenSTA).

## Result

| check | result |
|---|---|
| every row cell in the routed netlist | yes |
| taps: farthest row point from a tap (limit 15.0 um) | 13.8 um |
| detailed-route violations | 0 |
| Magic DRC (full) errors | 0 |
| KLayout deck (feol, beol, offgrid, floating_met) errors | 0 |
| LVS (netgen, extracted vs routed Verilog + schematics) | match |
| STA tt_025C_1v80 (RC nom): setup margin, worst setup / hold slack, TNS (ns) | 2.884, 0.000 / 0.391, 0.000 |
| STA ss_100C_1v60 (RC max): setup margin, worst setup / hold slack, TNS (ns) | 2.844, 0.000 / 0.743, 0.000 |

## Timing (OpenSTA; constraints from block/spec.toml, read back from OpenSTA and compared)

Clock clk 10 ns (uncertainty 0.25 ns setup, 0.1 ns hold); input / output delay 2 / 2 ns; output load 5 fF; max transition 0.75 ns, max capacitance 100 fF. Parasitics: OpenRCX on the detailed routes with the kit's rule file of each corner's RC corner.

| corner | RC corner (wire C) | derate early / late | setup margin | worst non-borrowing path | least borrow left | most borrowed | hold slack | worst slew / cap | spec read back |
|---|---|---|---:|---|---|---|---:|---|---|
| tt_025C_1v80 | nom (300.7 fF) | 0.95 / 1.05 | 2.884 ns (latch borrow) | every_out[10]: 4.376 ns | u_every.keep_tpdicelat_1/D: 2.884 ns of 4.879 | u_every.keep_cgclat_1/D: 2.003 ns | 0.391 ns | 0.431 ns / 45.2 fF | matches |
| ss_100C_1v60 | max (319.2 fF) | 0.95 / 1.05 | 2.844 ns (latch borrow) | every_out[10]: 3.629 ns | u_every.keep_tpdicelat_1/D: 2.844 ns of 4.709 | u_every.keep_cgclat_1/D: 1.876 ns | 0.743 ns | 0.690 ns / 45.9 fF | matches |

Why the worst setup slack reads 0.000 ns: latch time borrowing. A level-sensitive latch whose data arrive while it is open borrows the difference from the next stage, and OpenSTA then reports its slack as 0 whatever room is left: at tt_025C_1v80, u_every.keep_cgclat_1/D borrows 2.003 ns (of at most 4.962 ns). The setup gate therefore acts on the setup margin: the least of every non-borrowing path's slack (worst: every_out[10], 4.376 ns) and every borrowing latch's borrow left (max time borrow - actual borrow).

## Size

| quantity | value |
|---|---:|
| die | 87.69 x 87.69 um (7690.4 um^2) |
| core area | 4913.5 um^2 |
| logic cells | 54 (1833.6 um^2) |
| tap cells | 47 (176.4 um^2) |
| fill cells | 423 (2903.4 um^2) |
| utilisation (logic + taps) / core | 40.9 % |
| routed wire length | 2194 um |
| ... on met1 | 356 um |
| ... on met2 | 789 um |
| ... on met3 | 967 um |
| ... on met4 | 80 um |

## Cells (placed, from the routed DEF)

| cell | count |
|---|---:|
| ebpcell__buf_2 | 9 |
| ebpcell__buf_4 | 4 |
| ebpcell__canarydff_1 | 1 |
| ebpcell__celem2_1 | 1 |
| ebpcell__cgclat_1 | 1 |
| ebpcell__dicedff_1 | 1 |
| ebpcell__dicelat_1 | 1 |
| ebpcell__dlat_1 | 1 |
| ebpcell__edff_1 | 13 |
| ebpcell__edff_2 | 1 |
| ebpcell__fill_1 | 21 |
| ebpcell__fill_2 | 41 |
| ebpcell__fill_4 | 361 |
| ebpcell__inv_1 | 10 |
| ebpcell__inv_2 | 1 |
| ebpcell__inv_4 | 2 |
| ebpcell__tap | 47 |
| ebpcell__tdlat_1 | 1 |
| ebpcell__tiehi | 3 |
| ebpcell__tielo | 3 |
| ebpcell__tpdicelat_1 | 1 |

## Run time (wall, this run)

| step | seconds |
|---|---:|
| synth | 0.6 |
| floorplan | 1.4 |
| place | 0.4 |
| cts | 5.7 |
| route | 316.8 |
| rcx | 0.5 |
| merge | 0.6 |
| census | 0.6 |
| drc | 13.2 |
| lvs | 33.0 |
| sta | 0.9 |
| total | 373.7 |
