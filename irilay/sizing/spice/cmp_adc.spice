* Bias units (instances named XU) are 4.2 um by 2 um copies of the bench's nbias reference, so the
* planted bias-mirror fault divides the width of every XU instance by ten.
.subckt cmp_adc rail vout gp vctl gnd nbias

* INPUT STAGE
XM2 ref ref vout vout sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XMC2 ref vctl sink2 gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XU21 sink2 nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=4.2 L=2
XU22 sink2 nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=4.2 L=2
XM1 sense ref rail rail sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1
XMC1 sense vctl sink1 gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XU11 sink1 nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=4.2 L=2
XU12 sink1 nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=4.2 L=2
XRC vout ref vout vout sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4
XIBp below sense vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XIBn below sense gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5

* BIAS LOSS
* With nbias off (dis high) nothing else defines sense, so this holds it low and the switch off.
XNB1 nobias ref vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=8
XNB2 nobias nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2
XNB3 sense nobias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5

* HYSTERESIS
* The NMOS switch stops conducting once sense rises past about 2.3 V, so no current flows at DC and
* sense can never push charge back into vctl when the rail is above it.
XH1 hyst ref vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4
XH2 hyst on sense gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5

* GATE LOGIC
XONp1 nor0 below vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XONp2 on blank nor0 vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XONn1 on below gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XONn2 on blank gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5

* DRIVER
XD1p drive1 on vout vout sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
XD1n drive1 on gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XD2p drive2 drive1 vout vout sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5
XD2n drive2 drive1 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=3 L=0.5
XD3p gp drive2 vout vout sky130_fd_pr__pfet_g5v0d10v5 W=48 L=0.5 nf=4
XD3n gp drive2 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 nf=2

* TURN-OFF TIMER
* The ramp runs from turn-on and fires the blanking latch. Its current is set by vc and capped by
* three bias units, so the loop cannot hide a starved bias. XT3 sits on top, in saturation, so the
* ramp sees little of the stack's capacitance when XT2 closes.
XT1 ramp on vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XT3 ramp vc ramp1 gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4
XT2 ramp1 on ramp2 gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XU31 ramp2 nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=4.2 L=2
XU32 ramp2 nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=4.2 L=2
XU33 ramp2 nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=4.2 L=2
XT4 ramp ref vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4
XT5p trip ramp vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XT5n trip ramp gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XCR ramp gnd sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* BLANKING LATCH
* Set by the timer, cleared once the comparator sees the rail below vout or after the timeout,
* because at DC the rail never falls.
XBAp1 nor1 below vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XBAp2 nor2 timeout nor1 vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XBAp3 blank blank_n nor2 vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XBAn1 blank below gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XBAn2 blank timeout gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XBAn3 blank blank_n gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XBBp1 nor3 trip vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XBBp2 blank_n blank nor3 vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XBBn1 blank_n trip gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XBBn2 blank_n blank gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5

* TIMEOUT
* Three inverters give the slow hold node a sharp edge, so the latch is fully cleared before the
* hold node starts to recharge; with one inverter the two settle half way at ff_hot and the switch stays off.
XBT1 hold blank vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2
XBT2 hold blank hold1 gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XU41 hold1 nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=4.2 L=2
XBTC gnd hold gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1
XBT3p timeout1 hold vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XBT3n timeout1 hold gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XBT4p timeout2 timeout1 vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XBT4n timeout2 timeout1 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XBT5p timeout timeout2 vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XBT5n timeout timeout2 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5

* SAMPLE CLOCK
* A pulse of a few ns after each turn-off, so the detector rests in precharge otherwise and no
* operating point can leave it half decided.
XK1p clk_n gp vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
XK1n clk_n gp gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1
XK2p off clk_n vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XK2n off clk_n gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XK5p wide off vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XK5n wide off gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20
XK5c gnd wide gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2
XK6p ended wide vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
XK6n ended wide gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1
XK7p1 nor5 clk_n vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
XK7p2 clk ended nor5 vctl sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
XK7n1 clk clk_n gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XK7n2 clk ended gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XK3p clkd_n clk vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4
XK3n clkd_n clk gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XK4p clkd clkd_n vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XK4n clkd clkd_n gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5

* LATE DETECTOR
* A clocked latch decides at turn-off whether the rail was already below vout. Both outputs carry
* identical inverters, because an uneven load skews its decision by hundreds of mV.
XLT tail clk gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
XLIa leg_rail rail tail gnd sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XLIb leg_vout vout tail gnd sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XLNa early_n late_n leg_rail gnd sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XLNb late_n early_n leg_vout gnd sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XLPa early_n late_n vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XLPb late_n early_n vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5
XLRa early_n clk vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XLRb late_n clk vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XLRc leg_rail clk vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XLRd leg_vout clk vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XLEp early early_n vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XLEn early early_n gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XLLp late late_n vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XLLn late late_n gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5

* FINE STEP
XPIp up_n late vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XPIn up_n late gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XPU step up_n vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XPD step early gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XCS step gnd sky130_fd_pr__cap_mim_m3_1 W=3 L=3

* EXTRA UP STEP
* Steps towards an earlier turn-off are about one and a half times those back, which shortens the
* settling after the timer first fires and keeps the limit cycle on the early side.
XPU3 step_up up_n vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XCS3 step_up gnd sky130_fd_pr__cap_mim_m3_1 W=3 L=3

* COARSE STEP while the timer has not fired
XFSn blank_n clkd_n idle gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XFSp blank_n clk idle vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XFIp idle_n idle vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XFIn idle_n idle gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XFKp idle idle_n vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4
XFKn idle idle_n gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4
XFNp1 boost_n late vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XFNp2 boost_n idle vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XFNn1 boost_n late nand1 gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XFNn2 nand1 idle gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XPU2 boost boost_n vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XCS2 boost gnd sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* CHARGE SHARING onto vc between sample pulses
XSHp1 nor4 clk vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XSHp2 share clkd nor4 vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XSHn1 share clk gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XSHn2 share clkd gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XSIp share_n share vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XSIn share_n share gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XPSn step share vc gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XPSp step share_n vc vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XPS3n step_up share vc gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XPS3p step_up share_n vc vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XPS2n boost share vc gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.84 L=0.5
XPS2p boost share_n vc vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XCC vc gnd sky130_fd_pr__cap_mim_m3_1 W=32 L=32

* DC WATCHDOG
* When the rail has not dipped below vout for about 0.3 us the supply is DC, so vc is cleared, the
* timer stays idle and the comparator alone holds the switch. Relaxing through the loop's own early
* decisions instead takes microseconds of timer chatter and rests on decisions made on 20 mV.
XW1 quiet ref vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=8
XW2 quiet below gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XWC vctl quiet vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=3 L=2
XW3p steady_n quiet vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
XW3n steady_n quiet gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1
XW4p steady steady_n vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XW4n steady steady_n gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XW5 vc steady gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5

* LEAK
* A small device, because a wide one in triode couples each step of vc into the shared bias line.
XLK vc nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8

* BIAS DECOUPLING
XNBC gnd nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8
.ends cmp_adc
