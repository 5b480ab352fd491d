* Cosal receiver testbench

.param period=1.25n cm=0.9 swing=0.4 start=0 hold=20n span=40n mode=0
.csparam period={period}
.csparam supply={vdd}
.csparam start={start}
.csparam hold={hold}
.csparam span={span}

* supply the receiver on its own for the power figure
* mode 0 is the running clock, mode 1 a power-up with the inputs at 0 V until
* the clock starts, mode 2 a clock held high from the operating point until it
* starts again.
Vrx vdd_rx 0 pulse({mode==1 ? 0 : vdd} {vdd} 0 1n 1n 1 2)
Vload vdd 0 pulse({mode==1 ? 0 : vdd} {vdd} 0 1n 1n 1 2)

* drive the forwarded clock, swing p-p each side around cm, 60 ps 20-80% edges
Vinp clock_p 0 pulse({cm-swing/2} {cm+swing/2} {first} 100p 100p {period/2-100p} {period})
Vinn clock_n 0 pulse({cm+swing/2} {cm-swing/2} {first} 100p 100p {period/2-100p} {period})

* hold both inputs at cm for the operating point
* The receiver's inputs are AC coupled, so its coupling capacitors must start
* charged to the input's mean. These sources step to the clock's first level at
* once, or at hold in modes 1 and 2, 0.2 ns before the clock starts.
.param first={mode==0 ? 0.2n : hold+0.2n}
.param step_at={mode==0 ? 0 : hold}
.param step_time={mode==0 ? 1p : 100p}
Vstartp src_p clock_p pulse({mode==1 ? swing/2-cm : (mode==2 ? swing : swing/2)} 0 {step_at} {step_time} {step_time} 1 2)
Vstartn src_n clock_n pulse({mode==1 ? -swing/2-cm : (mode==2 ? -swing : -swing/2)} 0 {step_at} {step_time} {step_time} 1 2)
XRp src_p in_p sky130_fd_pr__res_generic_po W=2 L=2.08 $ 50 ohm
XRn src_n in_n sky130_fd_pr__res_generic_po W=2 L=2.08
XCpadp in_p 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 $ 100 fF pad
XCpadn in_n 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92

Xrx in_p in_n clk clkb mux0 vdd_rx 0 cosal_rx

* receiver wires of cosal_analog
Cwclk clk 0 12f $ wire, estimate
Cwclkb clkb 0 12f $ wire, estimate
Cwmux0 mux0 0 6f $ wire, estimate

* load clk with the first coarse stage, both inverters
XMPA1 mid1 clk vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNA1 mid1 clk 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMPB1 tap1 mid1 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNB1 tap1 mid1 0 0 sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Cw1 tap1 0 3f $ wire, estimate

* load clk with the TDC's bit 0 input pair and the divider's clock input
XMT0_1 tdc0_p clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT0_3 tdc0 clk 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDiv_p div_copy clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDiv_n div_copy clk 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* load clk with the balance of the TDC's clock load, as in cosal_analog
XMbalance_tdc_p balance_tdc clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbalance_tdc_n balance_tdc clk 0 0 sky130_fd_pr__nfet_01v8 W=1.62 L=0.15 ad=0.4698 as=0.4698 pd=3.82 ps=3.82 $ what clk lacks of the TDC clock load, as in cosal_analog

* load clkb with the TDC's whole clock load: the gate, enabled, its latch clock
* and the clkb devices of its gate latch
XMgt_p1 gate_n clkb vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMgt_p2 gate_n vdd vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMgt_n1 gate_n clkb gate_s 0 sky130_fd_pr__nfet_01v8 W=2.4 L=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMgt_n2 gate_s vdd 0 0 sky130_fd_pr__nfet_01v8 W=2.4 L=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
Cwgate gate_n 0 10f $ wire, estimate
XMdr_p drive_copy gate_n vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ the four sampling clock drivers' gates
XMdr_n drive_copy gate_n 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMck_p1 clkb_n clkb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMck_n1 clkb_n clkb 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMla_p2 en_held clkb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMlc_n2 en_held clkb keep_n 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkeep en_held 0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds en_held high, as the latch does with the gate enabled

* load clkb with the divider's balance dummy, as in cosal_analog
XMDivb_p divb_copy clkb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDivb_n divb_copy clkb 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* detector reference input on clkb and its balance on clk
* These two copies follow the detector's input stage (cosal_pd) and the balance
* devices XMbalance_p, XMbalance_n and Cwbalance of cosal_analog. Change them
* together with the detector.
XMref_p ref_copy clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMref_n ref_copy clkb 0 0 sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cwref clkb 0 4f $ wire, estimate
XMbalance_p balance clk vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMbalance_n balance clk 0 0 sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cwbalance clk 0 4f $ wire, estimate

* load mux0 with the mux's tap 0 input switches, off
XMNT0 local0 0 mux0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT0 local0 vdd mux0 vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Clocal0 local0 0 10f $ the other taps' switches on the local node, estimate

.control
* run eleven cycles and time cycles 7 to 10, after the coupling has settled
let stop = 0.2e-9 + 11 * period
tran 2p $&stop
let half = v(vdd)[0] / 2
let per = period
let in_diff = v(in_p) - v(in_n)

* average the half-period error and the delay over the settled cycles
let skew_sum = 0
let delay_sum = 0
let cycles = 0
let k = 7
while k <= 10
  meas tran t_in when in_diff=0 rise=$&k td=0.1n
  meas tran t_clk when v(clk)=$&half rise=1 td=$&t_in
  meas tran t_clkb when v(clkb)=$&half rise=1 td=$&t_clk
  let skew_sum = skew_sum + (t_clkb - t_clk - per / 2)
  let delay_sum = delay_sum + (t_clk - t_in)
  let cycles = cycles + 1
  let k = k + 1
end
let rx_skew_ps = skew_sum / cycles * 1e12
let rx_delay_ps = delay_sum / cycles * 1e12

* take the receiver's power over the same whole cycles
let from = 0.2e-9 + 6 * per
let to = 0.2e-9 + 10 * per
meas tran i_rx avg i(Vrx) from=$&from to=$&to
let rx_power_mw = -i_rx * v(vdd)[0] * 1e3
print rx_skew_ps rx_delay_ps rx_power_mw

* run the start transients when the deck asks for them
if start = 1

* Power up with the inputs at 0 V, so the receiver passes through its state
* with no current, and start the clock hold after the supply ramp.
let stop = hold + span + 2 * period
set stop = "$&stop"
set span = "$&span"
alterparam mode = 1
reset
echo "rx: power-up from 0 V, inputs at 0 V until the clock starts after $&hold s"
tran 2p $stop 0 2p uic
set figure = rx_start_ns
source $ROOT/benches/rx_start.ctl

* Hold the clock high from the operating point, as after a long stop, and
* start it again at the same time.
alterparam mode = 2
reset
echo "rx: clock held high until it starts again after $&hold s"
tran 2p $stop 0 2p
set figure = rx_return_ns
source $ROOT/benches/rx_start.ctl
end
.endc

.end
