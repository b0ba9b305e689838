* zcd residual offset, thresholds after a coarse overshoot, fall overdrive, delays and auto-zero loop
.param vdd=1.8
.include ../spice/zcd.spice
.include ../spice/bias.spice

VDD vdd 0 {vdd}
VCM vcm_src 0 0.9
RCM vcm_src vcm 50

.include zcd_bias.inc

* auto-zero in the first 48 ns of each 100 ns cycle, transfer from 50 ns
VAZ az_src 0 pulse({vdd} 0 48n 0.1n 0.1n 51.8n 100n)
RAZ az_src az 50

* X and Y sit at VCM during auto-zero and Y at 0.85 V in the transfer. From the third cycle on, the
* transfer presets X to 200 mV below Y and ramps it at 26 mV/ns to a 65 mV overshoot, after which
* Y steps up as the kick does.
VX x_src 0 pwl(0 0.9
* slow ramps through Y at 1 mV/ns, up and down
+ 50n 0.9 50.5n 0.83 54n 0.83 94n 0.87 98.5n 0.87 99n 0.9
+ 150n 0.9 150.5n 0.87 154n 0.87 194n 0.83 198.5n 0.83 199n 0.9
* falling threshold: X held after the overshoot
+ 250n 0.9 250.5n 0.65 253n 0.65 263.19n 0.915 298.5n 0.915 299n 0.9
* rising threshold: X ramps at 1 mV/ns after the kick
+ 350n 0.9 350.5n 0.65 353n 0.65 363.19n 0.915 367n 0.915 397n 0.945 398.5n 0.945 399n 0.9
* fall overdrive search: X held after the overshoot
+ 450n 0.9 450.5n 0.65 453n 0.65 463.19n 0.915 498.5n 0.915 499n 0.9
+ 550n 0.9 550.5n 0.65 553n 0.65 563.19n 0.915 598.5n 0.915 599n 0.9
+ 650n 0.9 650.5n 0.65 653n 0.65 663.19n 0.915 698.5n 0.915 699n 0.9
+ 750n 0.9 750.5n 0.65 753n 0.65 763.19n 0.915 798.5n 0.915 799n 0.9
+ 850n 0.9 850.5n 0.65 853n 0.65 863.19n 0.915 898.5n 0.915 899n 0.9
+ 950n 0.9 950.5n 0.65 953n 0.65 963.19n 0.915 998.5n 0.915 999n 0.9
+ 1050n 0.9 1050.5n 0.65 1053n 0.65 1063.19n 0.915 1098.5n 0.915 1099n 0.9
+ 1150n 0.9 1150.5n 0.65 1153n 0.65 1163.19n 0.915 1198.5n 0.915 1199n 0.9
+ 1250n 0.9 1250.5n 0.65 1253n 0.65 1263.19n 0.915 1298.5n 0.915 1299n 0.9
+ 1350n 0.9 1350.5n 0.65 1353n 0.65 1363.19n 0.915 1398.5n 0.915 1399n 0.9
+ 1450n 0.9 1450.5n 0.65 1453n 0.65 1463.19n 0.915 1498.5n 0.915 1499n 0.9
+ 1550n 0.9 1550.5n 0.65 1553n 0.65 1563.19n 0.915 1598.5n 0.915 1599n 0.9)
RX x_src x 50
VY y_src 0 pwl(0 0.9
+ 50n 0.9 50.5n 0.85 98.5n 0.85 99n 0.9
+ 150n 0.9 150.5n 0.85 198.5n 0.85 199n 0.9
* partial kick to X - Y = +10 mV, then Y rises at 1 mV/ns to X - Y = -20 mV
+ 250n 0.9 250.5n 0.85 264.5n 0.85 265n 0.905 295n 0.935 298.5n 0.935 299n 0.9
* kick to X - Y = -20 mV
+ 350n 0.9 350.5n 0.85 364.5n 0.85 365n 0.935 398.5n 0.935 399n 0.9
* kicks to X - Y = -1, -2, -3, -4, -5, -6, -7, -8, -10, -12, -15 and -20 mV
+ 450n 0.9 450.5n 0.85 464.5n 0.85 465n 0.916 498.5n 0.916 499n 0.9
+ 550n 0.9 550.5n 0.85 564.5n 0.85 565n 0.917 598.5n 0.917 599n 0.9
+ 650n 0.9 650.5n 0.85 664.5n 0.85 665n 0.918 698.5n 0.918 699n 0.9
+ 750n 0.9 750.5n 0.85 764.5n 0.85 765n 0.919 798.5n 0.919 799n 0.9
+ 850n 0.9 850.5n 0.85 864.5n 0.85 865n 0.92 898.5n 0.92 899n 0.9
+ 950n 0.9 950.5n 0.85 964.5n 0.85 965n 0.921 998.5n 0.921 999n 0.9
+ 1050n 0.9 1050.5n 0.85 1064.5n 0.85 1065n 0.922 1098.5n 0.922 1099n 0.9
+ 1150n 0.9 1150.5n 0.85 1164.5n 0.85 1165n 0.923 1198.5n 0.923 1199n 0.9
+ 1250n 0.9 1250.5n 0.85 1264.5n 0.85 1265n 0.925 1298.5n 0.925 1299n 0.9
+ 1350n 0.9 1350.5n 0.85 1364.5n 0.85 1365n 0.927 1398.5n 0.927 1399n 0.9
+ 1450n 0.9 1450.5n 0.85 1464.5n 0.85 1465n 0.93 1498.5n 0.93 1499n 0.9
+ 1550n 0.9 1550.5n 0.85 1564.5n 0.85 1565n 0.935 1598.5n 0.935 1599n 0.9)
RY y_src y 50
* X and Y carry the capacitor networks of the stage
CX x 0 320f
CY y 0 320f

* device under test on its own supply branch
VDDZ vdd vddz 0
XZ vddz 0 x y vcm izcd az z zb zcd
* drawn wiring: ZB to the cascode gate drivers, Z to the edge-counting latches, and the inner
* nodes as extracted from the larger half of the drawn first stage (commit b05c933)
CZB zb 0 55f
CZ z 0 30f
CWO1A xz.o1a 0 18f
CWO1B xz.o1b 0 20f
CWG2A xz.g2a 0 12f
CWG2B xz.g2b 0 11f
CWD2A xz.d2a 0 15f
CWS2 xz.s2 0 18f
CWT xz.t 0 6f
CWREF xz.ref 0 20f
CWT1 xz.tail1 0 27f
CWT2 xz.tail2 0 26f

* Loop gain of the second stage's auto-zero: a copy held in auto-zero whose own switch from S2 to
* G2B is opened in the control block and replaced by this copy of it (sized as XSBN) behind a
* Tian probe.
RXA vcm xa 50
CXA xa 0 320f
RYA vcm ya 50
CYA ya 0 320f
XA vdd 0 xa ya vcm izcd vdd za zba zcd
CZBA zba 0 55f
CZA za 0 30f
CAO1A xa.o1a 0 18f
CAO1B xa.o1b 0 20f
CAG2A xa.g2a 0 12f
CAG2B xa.g2b 0 11f
CAD2A xa.d2a 0 15f
CAS2 xa.s2 0 18f
CAT xa.t 0 6f
CAREF xa.ref 0 20f
CAT1 xa.tail1 0 27f
CAT2 xa.tail2 0 26f
VPRB probe xa.s2 dc 0 ac 1
IPRB 0 probe dc 0 ac 0
XSBC probe vdd xa.g2b 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save vdd x y z zb i(vddz) xz.g2a xz.g2b probe i(vprb)

* auto-zero loop gain, the copy's own switch opened
alter m.xa.xsbn.msky130_fd_pr__nfet_01v8_lvt m=1e-9

* loop gain measurement
* one AC run for each injection
ac dec 50 1meg 100g
let vinj = v(probe)
let iinj = i(vprb)
alter vprb acmag=0
alter iprb acmag=1
ac dec 50 1meg 100g
let vshunt = v(probe)
let ishunt = i(vprb)
* the first AC run is plot ac1
let loop = -1/(1 - 1/(2*(ac1.iinj*vshunt - ac1.vinj*ishunt) + ac1.vinj + ishunt))
let loopmag = mag(loop)
let loopdeg = 180/pi*cph(loop)
* A loop that starts out inverted is positive feedback, and its phase at crossover would read as a
* large margin, so it gets no figure.
let funity = -1
meas ac funity when loopmag=1 fall=1
if (funity > 0) and (abs(loopdeg[0]) < 90)
  meas ac degunity find loopdeg at=funity
  let zcd_az_gain_db = db(loopmag[0])
  let zcd_az_ugf_mhz = funity/1e6
  let zcd_az_pm_deg = 180 + degunity
  print zcd_az_gain_db zcd_az_ugf_mhz zcd_az_pm_deg
end
* end of loop gain measurement

* transient measurements
tran 0.02n 1600n 0 0.05n
let half = v(vdd)[0]/2
let xy = v(x) - v(y)

* residual offset, slow ramps
meas tran tup when v(z)=half rise=1 from=52n to=98n
meas tran tdn when v(z)=half fall=1 from=152n to=198n
meas tran oup find xy at=tup
meas tran odn find xy at=tdn
let zcd_offset_mv = 1000*(oup + odn)/2
print zcd_offset_mv

* thresholds after the coarse overshoot
meas tran tfall when v(z)=half fall=1 from=264.5n to=298n
meas tran trise when v(z)=half rise=1 from=367n to=398n
meas tran ofall find xy at=tfall
meas tran orise find xy at=trise
let zcd_fall_mv = 1000*ofall
let zcd_rise_mv = 1000*orise
let zcd_gap_mv = zcd_rise_mv - zcd_fall_mv
print zcd_rise_mv zcd_fall_mv zcd_gap_mv

* delay on the coarse ramp
meas tran tcross when v(x)=v(y) rise=1 from=355n to=364n
meas tran tzb when v(zb)=half fall=1 from=355n to=364.5n
let zcd_delay_ns = 1e9*(tzb - tcross)
print zcd_delay_ns

* fall overdrive
* A step counts when Z is high at the kick crossing and falls within 5 ns of it. Z low at the
* crossing means a late or stuck comparator, not a fast one.
let step = vector(12)
let fell = 0*step
let kicks = 0
let k = 0
foreach mv 1 2 3 4 5 6 7 8 10 12 15 20
  let t0 = 464n + k*100n
  let t1 = t0 + 2n
  let tkick = 0
  let zkick = 0
  meas tran tkick when v(x)=v(y) fall=1 from=$&t0 to=$&t1
  if tkick > 0
    let kicks = kicks + 1
    let t5 = tkick + 5n
    meas tran zkick find v(z) at=$&tkick
    meas tran zlow min v(z) from=$&tkick to=$&t5
    if (zkick > half) and (zlow < half)
      let fell[k] = 1
    end
  end
  let step[k] = $mv
  let k = k + 1
end

* fall delay of the largest step
if (kicks = 12) and (zkick > half)
  let tfell = 0
  meas tran tfell when v(z)=half fall=1 from=$&tkick to=1598n
  if tfell > tkick
    let zcd_fall_delay_ns = 1e9*(tfell - tkick)
    print zcd_fall_delay_ns
  end
end

* smallest step from which every larger one falls in time
let j = length(step) - 1
let zcd_fall_od_mv = -1
while j >= 0
  if fell[j] = 0
    break
  end
  let zcd_fall_od_mv = step[j]
  let j = j - 1
end
if (kicks = 12) and (zcd_fall_od_mv > 0)
  print zcd_fall_od_mv
end

* auto-zero settling
* G2A - G2B is compared with its value at the end of the last auto-zero, which is the periodic
* steady state. The operating point is not, because the bias block's ZCD current moves a little once
* the ZCD switches. The error at the end of each earlier auto-zero is kept, and the time from the
* start of the phase after which it stays under 10 uV. A phase that ends above 10 uV has not
* settled and withholds the settling time.
let stored = v(xz.g2a) - v(xz.g2b)
meas tran azfinal find stored at=1547.9n
let azerr = abs(stored - azfinal)
let found = 1
let settled = 1
let worst = 0
let slowest = 0
let k = 1
while k < 15
  let tstart = k*100n
  let tend = tstart + 47.9n
  let azend = -1
  let tsettle = tstart
  meas tran azend find azerr at=$&tend
  meas tran tsettle when azerr=10u cross=last from=$&tstart to=$&tend
  if azend < 0
    let found = 0
  end
  if azend >= 10u
    let settled = 0
  end
  if azend > worst
    let worst = azend
  end
  if tsettle - tstart > slowest
    let slowest = tsettle - tstart
  end
  let k = k + 1
end
if found > 0
  let zcd_az_error_uv = 1e6*worst
  print zcd_az_error_uv
  if settled > 0
    let zcd_az_settle_ns = 1e9*slowest
    print zcd_az_settle_ns
  end
end

* supply current of the ZCD, averaged over fifteen cycles
meas tran iavg avg i(vddz) from=100n to=1600n
if time[length(time) - 1] > 1599.9n
  let zcd_idd_ua = 1e6*iavg
  print zcd_idd_ua
end
* end of transient measurements
.endc
.end
