FARMS current memory: sampling, hold over both windows, output dependence
.include ../cells/farms_sensor_bias.spice
.include ../cells/farms_memory.spice

* SUPPLY AND CONTROLS
VDD VDD 0 {vdd}
VTEST TESTS 0 {vdd}
RTEST TESTS TEST 200
VPRE PRES 0 pwl(0 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0)
RPRE PRES PRESET 200
VSMP SMPS 0 pwl(0 0 40n 0 40.2n {vdd} 240n {vdd} 240.2n 0)
RSMP SMPS SAMPLE 200
VCON CONS 0 pwl(0 0 250n 0 250.2n {vdd})
RCON CONS CONNECT 200
VCONB CONBS 0 pwl(0 {vdd} 250n {vdd} 250.2n 0)
RCONB CONBS CONNECTB 200

* BIAS
XBIAS TEST BOOST BLEED NBIAS PBIAS VSET VDD 0 farms_sensor_bias

* MAIN OUTPUTS
* A long-channel PMOS source stands for each chain's main output, at the low and high ends of its
* standing current.
.subckt main_source OUT REF VDD
XSRC_1 SD REF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XSRC_2 SD REF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
VSRC SD OUT 0
.ends main_source
IREFL REFL 0 1.5u
XDREFL REFL REFL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XDREFL2 REFL REFL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
IREFH REFH 0 4u
XDREFH REFH REFH VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XDREFH2 REFH REFH VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1
XSL OUTL REFL VDD main_source
XSH OUTH REFH VDD main_source

* MEMORIES
XML MEML SAMPLE PRESET NBIAS VDD 0 farms_memory
XMH MEMH SAMPLE PRESET NBIAS VDD 0 farms_memory
VHL OUTL MEML 0
VHH OUTH MEMH 0

* INTEGRATOR STAND-IN
* After the hold a transmission gate joins each output to a source at the integrator's voltage,
* which takes the difference of the main output and the held current.
.subckt join OUT VM CONNECT CONNECTB VDD
XTGN OUT CONNECT VM 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XTGP OUT CONNECTB VM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
.ends join
VINTL VML 0 pwl(0 0.33 2350n 0.33 2351n 0.15 2450n 0.15 2451n 0.5)
VINTH VMH 0 pwl(0 0.33 2350n 0.33 2351n 0.15 2450n 0.15 2451n 0.5)
XJL OUTL VML CONNECT CONNECTB VDD join
XJH OUTH VMH CONNECT CONNECTB VDD join
CL OUTL 0 50f
CH OUTH 0 50f

.option method=gear
.control
set num_threads=1
save v(xml.gate) v(xmh.gate) v(outl) v(outh) i(vhl) i(vhh) i(v.xsl.vsrc) i(v.xsh.vsrc)
tran 0.1n 2550n 0 1n

let held_l = i(vhl)
let held_h = i(vhh)
* FIGURES
* settle: gate within 0.2 mV of its sampled level; injection: held against sampled current;
* drift over 2.04 us of hold at 0.33 V; output: held current at 0.5 V against 0.15 V
meas tran gate_end_l find v(xml.gate) at=239n
let away_l = abs(v(xml.gate) - gate_end_l) gt 0.2m
let settle_l = (vecmax(time*away_l*(time lt 239n)) - 40.2n)*1e9
meas tran sampled_l find i(v.xsl.vsrc) at=239n
meas tran early_l find held_l at=300n
meas tran late_l find held_l at=2340n
meas tran low_l find held_l at=2440n
meas tran high_l find held_l at=2540n
let injection_l = abs(100*(early_l - sampled_l)/sampled_l)
let drift_l = 100*abs(late_l - early_l)/early_l
let output_l = 100*abs(high_l - low_l)/early_l
let sampled_ua_l = sampled_l*1e6
echo "memory at 1.5 uA: sampled $&sampled_ua_l uA, settle $&settle_l ns, injection $&injection_l %, drift $&drift_l %, output $&output_l %"

meas tran gate_end_h find v(xmh.gate) at=239n
let away_h = abs(v(xmh.gate) - gate_end_h) gt 0.2m
let settle_h = (vecmax(time*away_h*(time lt 239n)) - 40.2n)*1e9
meas tran sampled_h find i(v.xsh.vsrc) at=239n
meas tran early_h find held_h at=300n
meas tran late_h find held_h at=2340n
meas tran low_h find held_h at=2440n
meas tran high_h find held_h at=2540n
let injection_h = abs(100*(early_h - sampled_h)/sampled_h)
let drift_h = 100*abs(late_h - early_h)/early_h
let output_h = 100*abs(high_h - low_h)/early_h
let sampled_ua_h = sampled_h*1e6
echo "memory at 4 uA: sampled $&sampled_ua_h uA, settle $&settle_h ns, injection $&injection_h %, drift $&drift_h %, output $&output_h %"

let worst = settle_l
if settle_h gt worst
  let worst = settle_h
end
echo "settle_ns = $&worst"
let worst = drift_l
if drift_h gt worst
  let worst = drift_h
end
echo "drift_pct = $&worst"
let worst = output_l
if output_h gt worst
  let worst = output_h
end
echo "output_pct = $&worst"
let worst = injection_l
if injection_h gt worst
  let worst = injection_h
end
echo "injection_pct = $&worst"
.endc
.end
