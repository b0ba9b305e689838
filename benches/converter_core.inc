* whole-converter bench core: supply, references, phases, trim, converter and correction logic
.param vdd=1.8
.include ../spice/vinca_adc.spice

* supply
vsupply supply_source 0 {vdd}
rsupply supply_source vdd 1
csupply vdd 0 4n

* references
vcm_source vcm_drive 0 0.9
rcm vcm_drive vcm 50
vrefp_source refp_drive 0 1.3
rrefp refp_drive vrefp 50
vrefn_source refn_drive 0 0.5
rrefn refn_drive vrefn 50

* phases: 48 ns high, 2 ns gaps, PH1 first
vph1 ph1_drive 0 pulse(0 {vdd} 1.95n 100p 100p 47.9n 100n)
rph1 ph1_drive ph1 50
vph2 ph2_drive 0 pulse(0 {vdd} 51.95n 100p 100p 47.9n 100n)
rph2 ph2_drive ph2 50

* differential input network, driven by the sources of each bench
rinp inp_drive inp 50
cinp inp 0 20p
rinn inn_drive inn 50
cinn inn 0 20p

* trim pins, mid code 1000
vtrim3 trim3_drive 0 dc {vdd}
rtrim3 trim3_drive trim3 1k
vtrim2 trim2_drive 0 dc 0
rtrim2 trim2_drive trim2 1k
vtrim1 trim1_drive 0 dc 0
rtrim1 trim1_drive trim1 1k
vtrim0 trim0_drive 0 dc 0
rtrim0 trim0_drive trim0 1k

xadc vdd 0 inp inn vcm vrefp vrefn ph1 ph2 trim3 trim2 trim1 trim0
+ s1h s1l s2h s2l s3h s3l f1 f2 f3 f4 f5 f6 f7 vinca_adc

* correction logic in Icarus
vreset reset_drive 0 pwl(0 0 150n 0 150.1n {vdd})
rreset reset_drive rst_n 1k
areceive [ph1 rst_n s3h s2h s1h s3l s2l s1l f7 f6 f5 f4 f3 f2 f1]
+ [ph1_d rst_n_d dh2 dh1 dh0 dl2 dl1 dl0 flash6 flash5 flash4 flash3 flash2 flash1 flash0] receiver
.model receiver adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
acorrect [ph1_d rst_n_d dh2 dh1 dh0 dl2 dl1 dl0 flash6 flash5 flash4 flash3 flash2 flash1 flash0]
+ [dq5 dq4 dq3 dq2 dq1 dq0] correct
.model correct d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vinca_correct.vvp"]
adrive [dq5 dq4 dq3 dq2 dq1 dq0] [d5 d4 d3 d2 d1 d0] driver
.model driver dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)

.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(supply_source)
.save v(xadc.xs1.xmdac.xp) v(xadc.xs1.xmdac.xn) v(xadc.xs1.xmdac.yp) v(xadc.xs1.xmdac.yn)
.save v(xadc.xs1.xmdac.zp) v(xadc.xs1.xmdac.zn) v(xadc.xs1.xmdac.en2p) v(xadc.xs1.xmdac.en2n)
.save v(xadc.xs1.xmdac.kickp) v(xadc.xs1.xmdac.kickn)
.save v(xadc.xs2.xmdac.xp) v(xadc.xs2.xmdac.xn) v(xadc.xs2.xmdac.yp) v(xadc.xs2.xmdac.yn)
.save v(xadc.xs2.xmdac.zp) v(xadc.xs2.xmdac.zn) v(xadc.xs2.xmdac.en2p) v(xadc.xs2.xmdac.en2n)
.save v(xadc.xs2.xmdac.kickp) v(xadc.xs2.xmdac.kickn)
.save v(xadc.xs3.xmdac.xp) v(xadc.xs3.xmdac.xn) v(xadc.xs3.xmdac.yp) v(xadc.xs3.xmdac.yn)
.save v(xadc.xs3.xmdac.zp) v(xadc.xs3.xmdac.zn) v(xadc.xs3.xmdac.en2p) v(xadc.xs3.xmdac.en2n)
.save v(xadc.xs3.xmdac.kickp) v(xadc.xs3.xmdac.kickn)
