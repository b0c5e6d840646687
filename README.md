# FARMS

FARMS is a 16-word by 16-bit six-transistor SRAM macro on sky130 with a power-on self-test that detects
pull-up aging. Under NBTI a pull-up PMOS weakens, and a cell write then draws less charge from the cell
rail because the pull-up puts up less of a fight against the access device. A March run that checks only
logic states would pass such a cell. FARMS therefore runs one March element while a built-in current
sensor copies the charge drawn by the rail of a monitored column (bit 0) into one MIM integrator and the
charge of a replica column into another. The replica shares the wordlines and the data, and its rail is
unpowered in mission mode, so its pull-ups stay fresh. A comparator raises FLAG when the monitored
column draws less charge than the trip ratio allows.

Every block is hand-written SPICE on nfet_01v8, pfet_01v8 and cap_mim_m3_1. The sensor is a low-drop
current conveyor: the pass PMOS that feeds each rail is held by a local loop whose input is a MOS gate,
so no bias current passes through it, and copy units that share its gate deliver a fixed fraction of the
rail current to the integrator.

```
 CLK CEN WE A[3:0] D[15:0]                    TEST INTEG FIRE          FLAG   Q[15:0]
  |   |   |    |      |                          |    |    |             ^       ^
  v   v   v    v      v                          v    v    v             |       |
 farms_core =================================================================================
  farms_ctrl    input registers, clock buffer, self-timed PCHB, WLEN, SAE, WEN
  farms_decoder 2 x (2-to-4 predecode), 16 x (NAND3 + wordline driver)          --> WL[15:0]
  farms_dff x16 data registers
  array         column 0 (rail VDDC_MON) | columns 1-15 (rail VDD) | replica (rail VDDC_REP)
  farms_column_gate x2  equal gating of the two measured columns, replica parked while TEST is low
  farms_sense_amp x17   one per column, the replica's only loads its bitlines
  farms_sensor  bias, 2 x conveyor, 2 x integrator, comparator, bypass, replica clamp --> FLAG
```

The self-test sequencer (rtl/farms_bist.sv) owns the core's pins during a test and runs the 278-cycle
sequence with the zero window and the chains exchanged A, B, B, A. It is checked in Icarus around a
first real-number model of the core (rtl/farms_model.sv) and taken through the OpenROAD flow by
flow/run_flow.sh (`make bist`, `make flow`). The transistor benches do not run it yet and still drive
TEST, INTEG and FIRE with their own cycle plan.

## Results

Every figure below comes from the `signoff run` on each of the three configurations that `.ci/run`
made in a fresh clone with an empty HOME on 2026-12-24 (the latest took 6,155 s and ended with every configuration OPEN or PASS and both planted faults caught; signoff/farms.toml at four jobs, the two block
configurations beside it at one job each; fixed seeds 1 and 2 for two-sample rows, up to 40 seeds for
the cell-margin, sense-amplifier and comparator-offset rows). The macro's rows are from the schematic,
with the column's wire estimates placed in farms_core and the sensor slice; the column's own row is
from its extracted layout; the sequencer rows are from its RTL in Icarus and its routed layout from the
OpenROAD flow. signoff/farms.toml and signoff/farms_sensor.toml ended SIGNOFF OPEN, with every miss in
`signoff/pending`, and signoff/farms_column.toml ended SIGNOFF PASS (DRC, LVS, extraction, its row on the
extracted column and its planted layout fault). The macro's two planted faults (a SWAP edge one cycle
late in the sequencer, the comparator's latch pair left uncrossed) were both caught. "open" marks a row
that stands in `signoff/pending` with its reason.

| Row | Figure | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| selftest_typical | selftest.fails | at most 0 | 0 count | tt | schematic | met |
| checkerboard | checkerboard.errors | at most 0 | 0 bits on the schematic | every sample | schematic | met on the schematic; failing on the extracted column, with wrong reads at ss_cold and at ff 1.98 V -40 C, open (column_in_benches) |
| access_time | read.access_ns | at most 4 | 2.2331 ns on the schematic | ss_cold sample 1 | schematic | met on the schematic; failing on the extracted column, with wrong reads at ss_cold and at ff 1.98 V -40 C, open (column_in_benches) |
| sensor_flags_shift | sensor.flag_shift100 | at least 1 | 0 logic | ss_cold sample 1 | schematic | missed, open |
| sensor_clear_small_shift | sensor.flag_shift20 | at most 0 | 1 logic | tt sample 1 | schematic | missed, open |
| sensor_trip_difference | sensor.trip_diff_mv | at least 30 | 1.6179 mV | ff_hot sample 2 | schematic | missed, open |
| rail_droop | sensor.rail_droop_mv | at most 150 | 201.40 mV | sf_cold sample 2 | schematic | missed, open |
| conveyor_stability | conveyor.phase_margin_deg | at least 45 | none (39.6 deg printed at ff_hot, no unity crossing at ss_cold and sf_cold) | - | schematic | not measured, open |
| sensor_startup | startup.settle_ns | at most 150 | 457.55 ns | sf_cold | schematic | missed, open |
| hold_margin | hold.snm_mv | at least 250 | 528.08 mV | sf_cold sample 2 | schematic | met |
| read_margin | read_snm.snm_mv | at least 90 | 339.22 mV | tt sample 36 | schematic | met |
| read_margin_aged | read_snm_aged.snm_mv | at least 90 | 328.55 mV | tt sample 36 | schematic | met (stretch) |
| power | power.power_mw | at most 0.5 | 0.47772 mW on the schematic | tt sample 1 | schematic | met on the schematic; failing on the extracted column at 0.571 to 0.572 mW (power bench trials, doc/design_notes.rst), open (column_in_benches) |
| model_access_agreement | model.access_error_pct | at most 15 | 1.05 % (hand runs; see doc/design_notes.rst, Model) | every corner | model against schematic | met in the CI run of 2026-12-24 |
| chain_stability, chain_refill, chain_class_a | chain.* | 45 deg, 25 ns, 1.2 uA | 92.3 deg, 18.4 ns, 2.19 uA (hand runs) | every sample | schematic | met in the CI run of 2026-12-24 |
| memory_hold, memory_settle | memory.* | 1 %, 160 ns | 0.112 %, 137 ns (hand runs) | every sample | schematic | met in the CI run of 2026-12-24 |
| sequencer_bench | logic.failures | at most 0 | 0 count | once | RTL and model, Icarus | met |
| sequencer_reset | logic.unknown_outputs | at most 0 | 0 count | once | RTL, Icarus | met |
| sequencer_setup_slack | flow.setup_slack_ns | at least 0 | 0.1225 ns | slow and fast | routed, OpenROAD | met |
| sequencer_hold_slack | flow.hold_slack_ns | at least 0 | 0.1247 ns | slow and fast | routed, OpenROAD | met |
| sequencer_routed | flow.route_violations | at most 0 | 0 count | once | routed, OpenROAD | met |
| sensor_trip_point | sensor.trip_point_mv | at least 50, at most 70 | -894.16 mV | ff_hot sample 2 | schematic | missed, open |
| comparator_decision | comparator.decision_ns | at most 4 | 1.4637 ns | ss_cold sample 2 | schematic | met |
| comparator_flag | comparator.flag_errors | at most 0 | 0 count | every sample | schematic | met |
| comparator_kick | comparator.kick_mv | at most 0.15 | 0.02 mV | ff_hot sample 2 | schematic | met |
| comparator_offset | comparator_offset.offset_mv | at most 1.5 | 1.3628 mV | tt, sigma of 30 samples | schematic | met |
| mission_replica_rail | mission.rail_rep_mv | at most 10 | 0.00013357 mV | ff_hot | schematic | met |
| mission_sensor_current | mission.sensor_current_na | at most 10 | 4.093 nA | ff_hot | schematic | met |
| sense_amp_set | sense_amp.wrong_reads | at most 0 | 0 reads | every sample | schematic | met |
| column_checkerboard (farms_column) | column.errors | at most 0 | 0 bits | every sample | extracted | met |
| conveyor_stability (farms_sensor) | conveyor.phase_margin_deg | at least 45 | none (as above) | - | schematic; no layout yet | not measured, open |

The flow's slack is the worst of its slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with
5 % derates.

The array meets its rows at every corner with both seeds on the column's schematic (power 0.478 mW at
tt), but fails them on the extracted column, where the reads return wrong words at ss_cold and at ff
1.98 V -40 C and power at tt is 0.571 to 0.572 mW against 0.5 mW (column_in_benches in
signoff/pending). The comparator meets all of its rows, and the sensor draws 4.1 nA in mission mode
at ff_hot. The self-test at typical passes, FLAG clear with fresh cells and raised with a 100 mV shift,
but the first-cut sensor's fresh margin is only about 2 mV there (doc/design_notes.rst). Its other rows
still miss at every corner. The class-A chain (cells/farms_chain.spice) and the current memory
(cells/farms_memory.spice) that the rebuilt sensor will use meet their own rows alone, but the sensor
around them and the replica-bitline timing for the extracted column are not built into the product
yet (signoff/pending, doc/design_notes.rst). The model's access time agrees with the transistors'
within about 1 % at every corner. The cell floor over 40 seeds at tt is 17.7 mV of equivalent shift
(doc/sensor_floor.rst), twice the plan's cell budget, and doc/crossings.rst has the blocks at six
crossings of the corners. The column write charge against
shift is in doc/sensor_charge.rst and doc/sensor_leakage.rst.

## Use

```
bash install.sh      # the Debian packages that CI installs too (run as root on a fresh machine)
make selftest        # main job: the whole macro's self-test at typical, on transistors
make check           # tests: layout, pytest, then signoff run on every configuration (what CI runs)
```

The project also needs `signoff`, the sign-off command installed on the machine (`signoff help`),
together with ngspice, Magic, KLayout, the sky130A kit under `$PDK_ROOT`, Python 3 with numpy, and
pytest. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every miss stands in `signoff/pending`.

`make plots` and `make sensor_sweep` also need matplotlib, which Debian provides as `python3-matplotlib`
(`apt-get install python3-matplotlib`), and `make plots` draws the layout PNG with the Python that
`$PYTHON_EXE` names, which carries the klayout module.

| Command | What it does |
|---|---|
| `make selftest` | the whole macro on transistors at typical: checkerboard and its inverse, then the self-test with fresh cells and with a 100 mV pull-up shift on the monitored column; prints the failures and both flags |
| `make layout` | the column's layout, built by Magic from layout/farms_column.tcl into build/layout (no GDS is committed) |
| `make check` | the layout and its extraction, the tests (pytest), then `signoff run` on every configuration in `signoff/`, then the open items |
| `make sensor_seeds` | the sensor slice over 40 mismatch seeds at tt with 20 and 100 mV, and the cell floor with both rails held by bench sources; writes doc/sensor_seeds.rst |
| `make sensor_floor` | the slice without its sensor over 40 mismatch seeds at tt with both rails held by bench sources, the cell floor alone; writes doc/sensor_floor.rst |
| `make crossings` | each block's shortest bench once at six crossings of supply, temperature and passives; writes doc/crossings.rst |
| `make sensor_sweep` | the shift from 0 to 150 mV at all five corners with both seeds, flip points from farms/flip.py and margins in sigma from the seeds record; writes doc/sensor_sweep.rst and a PNG |

`signoff/farms.toml` holds every locked row of the macro and judges the schematic (kind models).
`signoff/farms_column.toml` and `signoff/farms_sensor.toml` (kind analog) each hold the one locked row
of the column or the sensor alone. The column is drawn: its configuration runs DRC, LVS and extraction
on the layout that `make layout` builds, its checkerboard row on the extracted netlist, and a planted
layout fault (tests/faults/). The macro's benches still simulate the column's schematic, with its wire
estimates placed in farms_core and the sensor slice. The sensor is not drawn yet.

![Column layout](doc/column_layout.png)

The column layout (Magic, from layout/farms_column.tcl, drawn to PNG by layout/png.py in `make plots`):
sixteen cells at a 2.4 um pitch with 0.42/0.25 um pull-ups, precharge and equalize above, write driver
and clamps below, 10.1 by 52.8 um.

`make charge_split` measures the monitored column's write charge over the March window against pull-up
shift at every corner with the solver step capped (doc/sensor_charge.rst), splits it into contention,
node charging, charge given back and leakage, and reads the flip point of each corner from the curves
(doc/sensor_leakage.rst). None of these runs in CI. CI runs `.ci/run`, which installs the packages and calls
`make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, the reason for each size beside the device |
| benches/ | plain ngspice decks and the sensor slice |
| farms/ | bench runner, stimulus, pull-up shift insertion, butterfly margin, flip point |
| layout/ | the column's Magic script |
| signoff/ | the three configurations, the copies of the locked limits, open items |
| doc/ | datasheet, design review, design notes, sensor charge, simulation time |
| tests/ | pytest tests, inputs in tests/cases/, planted faults in tests/faults/ |
