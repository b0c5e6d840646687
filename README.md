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

The sequencer that will own the core's pins during the self-test (farms_bist) is not written yet, so
the benches drive TEST, INTEG and FIRE with the self-test sequence of doc/datasheet.rst.

## Results

RESULTS_TABLE

## Use

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), together
with ngspice, the sky130A kit under `$PDK_ROOT`, Python 3 with numpy, and pytest. The last line of
`signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss
stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make selftest` | the whole macro on transistors at typical: checkerboard and its inverse, then the self-test with fresh cells and with a 100 mV pull-up shift on the monitored column; prints the failures and both flags |
| `make check` | the tests (pytest), then `signoff run` on every configuration in `signoff/`, then the open items |

`make charge` measures the monitored column's write charge over the March window against pull-up shift
at every corner (doc/sensor_charge.rst). CI runs `.ci/run`, which installs the packages and calls
`make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, the reason for each size beside the device |
| benches/ | plain ngspice decks and the sensor slice |
| farms/ | bench runner, stimulus, pull-up shift insertion, butterfly margin, flip point |
| signoff/ | configuration, the copy of the locked limits, open items |
| doc/ | datasheet, design review, design notes, sensor charge, simulation time |
| tests/ | pytest tests, inputs in tests/cases/ |
