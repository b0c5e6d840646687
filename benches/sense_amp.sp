FARMS sense amplifier set and reset at the core's sense timing
.include ../cells/farms_sense_amp.spice

* SUPPLY
VDD VDD 0 {vdd}

* SENSE ENABLE AND BITLINES
* Six reads, 10 ns apart: 0, 1 and 0 with the full split, then 1, 0 and 1 with half of it. The edges
* replay bit 11 of the whole core at ss_cold (seed 1, word 6). SAE rises in 0.32 ns from 10 to 90 %,
* and the falling bitline is 0.2 V below the other at SAE 20 % and 0.6 V at SAE 50 %. The half split
* scales the drop, so that bitline also falls at half the rate.
VSAE SAE 0 PWL(
+ 0 0 6.23n 0 6.37n {0.107*vdd} 6.50n {0.472*vdd} 6.63n {0.857*vdd} 6.78n {0.986*vdd}
+ 6.92n {vdd} 7.76n {vdd} 7.85n {0.715*vdd} 7.95n {0.219*vdd} 8.02n {0.019*vdd} 8.10n 0
+ 16.23n 0 16.37n {0.107*vdd} 16.50n {0.472*vdd} 16.63n {0.857*vdd} 16.78n {0.986*vdd} 16.92n {vdd}
+ 17.76n {vdd} 17.85n {0.715*vdd} 17.95n {0.219*vdd} 18.02n {0.019*vdd} 18.10n 0 26.23n 0
+ 26.37n {0.107*vdd} 26.50n {0.472*vdd} 26.63n {0.857*vdd} 26.78n {0.986*vdd} 26.92n {vdd} 27.76n {vdd}
+ 27.85n {0.715*vdd} 27.95n {0.219*vdd} 28.02n {0.019*vdd} 28.10n 0 36.23n 0 36.37n {0.107*vdd}
+ 36.50n {0.472*vdd} 36.63n {0.857*vdd} 36.78n {0.986*vdd} 36.92n {vdd} 37.76n {vdd} 37.85n {0.715*vdd}
+ 37.95n {0.219*vdd} 38.02n {0.019*vdd} 38.10n 0 46.23n 0 46.37n {0.107*vdd} 46.50n {0.472*vdd}
+ 46.63n {0.857*vdd} 46.78n {0.986*vdd} 46.92n {vdd} 47.76n {vdd} 47.85n {0.715*vdd} 47.95n {0.219*vdd}
+ 48.02n {0.019*vdd} 48.10n 0 56.23n 0 56.37n {0.107*vdd} 56.50n {0.472*vdd} 56.63n {0.857*vdd}
+ 56.78n {0.986*vdd} 56.92n {vdd} 57.76n {vdd} 57.85n {0.715*vdd} 57.95n {0.219*vdd} 58.02n {0.019*vdd}
+ 58.10n 0)
VBL BLS 0 PWL(
+ 0 {vdd} 5.62n {vdd} 5.86n {vdd+0.025} 6.23n {vdd+0.026} 6.37n {vdd-0.085} 6.50n {vdd-0.509}
+ 6.63n {vdd-1.05} 6.78n {vdd-1.466} 6.92n 0 7.03n 0 7.45n 0 7.95n {vdd}
+ 15.62n {vdd} 15.86n {vdd+0.025} 16.23n {vdd+0.026} 16.37n {vdd+0.034} 16.50n {vdd+0.051} 16.63n {vdd+0.049}
+ 16.78n {vdd+0.035} 16.92n {vdd+0.029} 17.03n {vdd+0.025} 17.45n {vdd+0.019} 17.95n {vdd} 25.62n {vdd}
+ 25.86n {vdd+0.025} 26.23n {vdd+0.026} 26.37n {vdd-0.085} 26.50n {vdd-0.509} 26.63n {vdd-1.05} 26.78n {vdd-1.466}
+ 26.92n 0 27.03n 0 27.45n 0 27.95n {vdd} 35.62n {vdd} 35.86n {vdd+0.025}
+ 36.23n {vdd+0.026} 36.37n {vdd+0.034} 36.50n {vdd+0.051} 36.63n {vdd+0.049} 36.78n {vdd+0.035} 36.92n {vdd+0.029}
+ 37.03n {vdd+0.025} 37.45n {vdd+0.019} 37.95n {vdd} 45.62n {vdd} 45.86n {vdd+0.025} 46.23n {vdd+0.026}
+ 46.37n {vdd-0.026} 46.50n {vdd-0.229} 46.63n {vdd-0.501} 46.78n {vdd-0.716} 46.92n {vdd-0.788} 47.03n {vdd-0.798}
+ 47.45n {vdd-0.801} 47.95n {vdd} 55.62n {vdd} 55.86n {vdd+0.025} 56.23n {vdd+0.026} 56.37n {vdd+0.034}
+ 56.50n {vdd+0.051} 56.63n {vdd+0.049} 56.78n {vdd+0.035} 56.92n {vdd+0.029} 57.03n {vdd+0.025} 57.45n {vdd+0.019}
+ 57.95n {vdd})
VBLB BLBS 0 PWL(
+ 0 {vdd} 5.62n {vdd} 5.86n {vdd+0.025} 6.23n {vdd+0.026} 6.37n {vdd+0.034} 6.50n {vdd+0.051}
+ 6.63n {vdd+0.049} 6.78n {vdd+0.035} 6.92n {vdd+0.029} 7.03n {vdd+0.025} 7.45n {vdd+0.019} 7.95n {vdd}
+ 15.62n {vdd} 15.86n {vdd+0.025} 16.23n {vdd+0.026} 16.37n {vdd-0.085} 16.50n {vdd-0.509} 16.63n {vdd-1.05}
+ 16.78n {vdd-1.466} 16.92n 0 17.03n 0 17.45n 0 17.95n {vdd} 25.62n {vdd}
+ 25.86n {vdd+0.025} 26.23n {vdd+0.026} 26.37n {vdd+0.034} 26.50n {vdd+0.051} 26.63n {vdd+0.049} 26.78n {vdd+0.035}
+ 26.92n {vdd+0.029} 27.03n {vdd+0.025} 27.45n {vdd+0.019} 27.95n {vdd} 35.62n {vdd} 35.86n {vdd+0.025}
+ 36.23n {vdd+0.026} 36.37n {vdd-0.026} 36.50n {vdd-0.229} 36.63n {vdd-0.501} 36.78n {vdd-0.716} 36.92n {vdd-0.788}
+ 37.03n {vdd-0.798} 37.45n {vdd-0.801} 37.95n {vdd} 45.62n {vdd} 45.86n {vdd+0.025} 46.23n {vdd+0.026}
+ 46.37n {vdd+0.034} 46.50n {vdd+0.051} 46.63n {vdd+0.049} 46.78n {vdd+0.035} 46.92n {vdd+0.029} 47.03n {vdd+0.025}
+ 47.45n {vdd+0.019} 47.95n {vdd} 55.62n {vdd} 55.86n {vdd+0.025} 56.23n {vdd+0.026} 56.37n {vdd-0.026}
+ 56.50n {vdd-0.229} 56.63n {vdd-0.501} 56.78n {vdd-0.716} 56.92n {vdd-0.788} 57.03n {vdd-0.798} 57.45n {vdd-0.801}
+ 57.95n {vdd})

* BITLINE NODES
* low source resistance, so the nodes follow the replayed levels
RBL BLS BL 100
RBLB BLBS BLB 100
CBL BL 0 20f
CBLB BLB 0 20f

* DEVICE UNDER TEST
XSA BL BLB SAE Q VDD 0 farms_sense_amp
CQ Q 0 10f
* output latch starts at 1, so every read turns the output over
.ic v(xsa.qi)={vdd} v(xsa.qbi)=0

.control
set num_threads=1
save v(sae) v(q) v(vdd)
* The latch regenerates in about 40 ps, and a step much longer than that can leave it on the wrong side.
tran 5p 65n 0 5p
let half = v(vdd)[0]/2
let wrong = 0
let worst = 0
let missed = 0
meas tran before find v(q) at=4.5n
foreach cycle 1 2 3 4 5 6
  let expect = ($cycle - 1) % 2
  let sample = ($cycle * 10 - 0.5) * 1e-9
  let previous = sample - 10e-9
  meas tran ts when v(sae)=$&half rise=$cycle
  meas tran level find v(q) at=$&sample
  if (level gt half) ne expect
    let wrong = wrong + 1
  end
  * time the output only where it turned over, so the crossing exists
  if (level gt half) ne (before gt half)
    meas tran tq when v(q)=$&half td=$&previous cross=1
    if (tq gt ts) & (tq - ts gt worst)
      let worst = tq - ts
    end
    if tq lt ts
      let missed = missed + 1
    end
  else
    let missed = missed + 1
  end
  let before = level
end
echo "wrong_reads = $&wrong"
if missed eq 0
  let resolve = worst*1e9
  echo "resolve_ns = $&resolve"
else
  echo "resolve time not measured on $&missed reads"
end
.endc
.end
