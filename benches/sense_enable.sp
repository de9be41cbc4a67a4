* Sense enable and latch timing

.param lowpower=0

vsupply vdd 0 {vdd}
vread read 0 {vdd}

* schedule, in ns, one mode a run
*   enable 0.5-28.5, clk 1-13 and 15-27, dse 3-13.2 and 17-27.2
*   bitlines swap their values at 14, so each amplifier reads 1 and 0
* The read-done latch ends dlat after its pulse and then turns the tail off,
* well before dse falls; the outputs are checked after each clock's fall.
vfasten fast_en_src 0 pwl(0 0 0.5n 0 0.6n {vdd*(1-lowpower)} 28.5n {vdd*(1-lowpower)} 28.6n 0)
vlpen lp_en_src 0 pwl(0 0 0.5n 0 0.6n {vdd*lowpower} 28.5n {vdd*lowpower} 28.6n 0)
vclk clk_src 0 pwl(0 0 1n 0 1.1n {vdd} 13n {vdd} 13.1n 0 15n 0 15.1n {vdd} 27n {vdd} 27.1n 0)
vdse dse_src 0 pwl(0 0 3n 0 3.1n {vdd} 13.2n {vdd} 13.3n 0 17n 0 17.1n {vdd} 27.2n {vdd} 27.3n 0)
vfall100 fall100 0 pwl(0 {vdd} 14n {vdd} 14.1n {vdd-0.1})
vrise100 rise100 0 pwl(0 {vdd-0.1} 14n {vdd-0.1} 14.1n {vdd})
vfall250 fall250 0 pwl(0 {vdd} 14n {vdd} 14.1n {vdd-0.25})
vrise250 rise250 0 pwl(0 {vdd-0.25} 14n {vdd-0.25} 14.1n {vdd})

* drive the inputs through kit buffers
xbfasten fast_en_src 0 0 vdd vdd fast_en sky130_fd_sc_hd__buf_2
xblpen lp_en_src 0 0 vdd vdd lp_en sky130_fd_sc_hd__buf_2
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbdse dse_src 0 0 vdd vdd dse sky130_fd_sc_hd__buf_2

xdut dse fast_en lp_en tail_fast tail_lp dlat cut_n vdd 0 sense_enable
ccut cut_n 0 30f

* open the output latches as the logic will
xand dlat read clk 0 0 vdd vdd latch_open sky130_fd_sc_hd__and3_1
xbuf latch_open 0 0 vdd vdd latch_en sky130_fd_sc_hd__buf_8

* 32 amplifiers on the far end of the tail nets
* Amplifiers 0-7 read 1 then 0 at a 100 mV split, 8-15 read 0 then 1 at
* 100 mV, 16-31 do the same at 250 mV. Each bitline is a 60 fF capacitor
* held at its level through 2 kohm.
xsa0 bl0 blb0 tail_fast tail_lp sa_out0 vdd 0 sense_amp
rbl0 fall100 bl0 2k
cbl0 bl0 0 60f
rblb0 rise100 blb0 2k
cblb0 blb0 0 60f
xlatch0 sa_out0 latch_en 0 0 vdd vdd dout0 sky130_fd_sc_hd__dlxtp_1
xsa1 bl1 blb1 tail_fast tail_lp sa_out1 vdd 0 sense_amp
rbl1 fall100 bl1 2k
cbl1 bl1 0 60f
rblb1 rise100 blb1 2k
cblb1 blb1 0 60f
xlatch1 sa_out1 latch_en 0 0 vdd vdd dout1 sky130_fd_sc_hd__dlxtp_1
xsa2 bl2 blb2 tail_fast tail_lp sa_out2 vdd 0 sense_amp
rbl2 fall100 bl2 2k
cbl2 bl2 0 60f
rblb2 rise100 blb2 2k
cblb2 blb2 0 60f
xlatch2 sa_out2 latch_en 0 0 vdd vdd dout2 sky130_fd_sc_hd__dlxtp_1
xsa3 bl3 blb3 tail_fast tail_lp sa_out3 vdd 0 sense_amp
rbl3 fall100 bl3 2k
cbl3 bl3 0 60f
rblb3 rise100 blb3 2k
cblb3 blb3 0 60f
xlatch3 sa_out3 latch_en 0 0 vdd vdd dout3 sky130_fd_sc_hd__dlxtp_1
xsa4 bl4 blb4 tail_fast tail_lp sa_out4 vdd 0 sense_amp
rbl4 fall100 bl4 2k
cbl4 bl4 0 60f
rblb4 rise100 blb4 2k
cblb4 blb4 0 60f
xlatch4 sa_out4 latch_en 0 0 vdd vdd dout4 sky130_fd_sc_hd__dlxtp_1
xsa5 bl5 blb5 tail_fast tail_lp sa_out5 vdd 0 sense_amp
rbl5 fall100 bl5 2k
cbl5 bl5 0 60f
rblb5 rise100 blb5 2k
cblb5 blb5 0 60f
xlatch5 sa_out5 latch_en 0 0 vdd vdd dout5 sky130_fd_sc_hd__dlxtp_1
xsa6 bl6 blb6 tail_fast tail_lp sa_out6 vdd 0 sense_amp
rbl6 fall100 bl6 2k
cbl6 bl6 0 60f
rblb6 rise100 blb6 2k
cblb6 blb6 0 60f
xlatch6 sa_out6 latch_en 0 0 vdd vdd dout6 sky130_fd_sc_hd__dlxtp_1
xsa7 bl7 blb7 tail_fast tail_lp sa_out7 vdd 0 sense_amp
rbl7 fall100 bl7 2k
cbl7 bl7 0 60f
rblb7 rise100 blb7 2k
cblb7 blb7 0 60f
xlatch7 sa_out7 latch_en 0 0 vdd vdd dout7 sky130_fd_sc_hd__dlxtp_1
xsa8 bl8 blb8 tail_fast tail_lp sa_out8 vdd 0 sense_amp
rbl8 rise100 bl8 2k
cbl8 bl8 0 60f
rblb8 fall100 blb8 2k
cblb8 blb8 0 60f
xlatch8 sa_out8 latch_en 0 0 vdd vdd dout8 sky130_fd_sc_hd__dlxtp_1
xsa9 bl9 blb9 tail_fast tail_lp sa_out9 vdd 0 sense_amp
rbl9 rise100 bl9 2k
cbl9 bl9 0 60f
rblb9 fall100 blb9 2k
cblb9 blb9 0 60f
xlatch9 sa_out9 latch_en 0 0 vdd vdd dout9 sky130_fd_sc_hd__dlxtp_1
xsa10 bl10 blb10 tail_fast tail_lp sa_out10 vdd 0 sense_amp
rbl10 rise100 bl10 2k
cbl10 bl10 0 60f
rblb10 fall100 blb10 2k
cblb10 blb10 0 60f
xlatch10 sa_out10 latch_en 0 0 vdd vdd dout10 sky130_fd_sc_hd__dlxtp_1
xsa11 bl11 blb11 tail_fast tail_lp sa_out11 vdd 0 sense_amp
rbl11 rise100 bl11 2k
cbl11 bl11 0 60f
rblb11 fall100 blb11 2k
cblb11 blb11 0 60f
xlatch11 sa_out11 latch_en 0 0 vdd vdd dout11 sky130_fd_sc_hd__dlxtp_1
xsa12 bl12 blb12 tail_fast tail_lp sa_out12 vdd 0 sense_amp
rbl12 rise100 bl12 2k
cbl12 bl12 0 60f
rblb12 fall100 blb12 2k
cblb12 blb12 0 60f
xlatch12 sa_out12 latch_en 0 0 vdd vdd dout12 sky130_fd_sc_hd__dlxtp_1
xsa13 bl13 blb13 tail_fast tail_lp sa_out13 vdd 0 sense_amp
rbl13 rise100 bl13 2k
cbl13 bl13 0 60f
rblb13 fall100 blb13 2k
cblb13 blb13 0 60f
xlatch13 sa_out13 latch_en 0 0 vdd vdd dout13 sky130_fd_sc_hd__dlxtp_1
xsa14 bl14 blb14 tail_fast tail_lp sa_out14 vdd 0 sense_amp
rbl14 rise100 bl14 2k
cbl14 bl14 0 60f
rblb14 fall100 blb14 2k
cblb14 blb14 0 60f
xlatch14 sa_out14 latch_en 0 0 vdd vdd dout14 sky130_fd_sc_hd__dlxtp_1
xsa15 bl15 blb15 tail_fast tail_lp sa_out15 vdd 0 sense_amp
rbl15 rise100 bl15 2k
cbl15 bl15 0 60f
rblb15 fall100 blb15 2k
cblb15 blb15 0 60f
xlatch15 sa_out15 latch_en 0 0 vdd vdd dout15 sky130_fd_sc_hd__dlxtp_1
xsa16 bl16 blb16 tail_fast tail_lp sa_out16 vdd 0 sense_amp
rbl16 fall250 bl16 2k
cbl16 bl16 0 60f
rblb16 rise250 blb16 2k
cblb16 blb16 0 60f
xlatch16 sa_out16 latch_en 0 0 vdd vdd dout16 sky130_fd_sc_hd__dlxtp_1
xsa17 bl17 blb17 tail_fast tail_lp sa_out17 vdd 0 sense_amp
rbl17 fall250 bl17 2k
cbl17 bl17 0 60f
rblb17 rise250 blb17 2k
cblb17 blb17 0 60f
xlatch17 sa_out17 latch_en 0 0 vdd vdd dout17 sky130_fd_sc_hd__dlxtp_1
xsa18 bl18 blb18 tail_fast tail_lp sa_out18 vdd 0 sense_amp
rbl18 fall250 bl18 2k
cbl18 bl18 0 60f
rblb18 rise250 blb18 2k
cblb18 blb18 0 60f
xlatch18 sa_out18 latch_en 0 0 vdd vdd dout18 sky130_fd_sc_hd__dlxtp_1
xsa19 bl19 blb19 tail_fast tail_lp sa_out19 vdd 0 sense_amp
rbl19 fall250 bl19 2k
cbl19 bl19 0 60f
rblb19 rise250 blb19 2k
cblb19 blb19 0 60f
xlatch19 sa_out19 latch_en 0 0 vdd vdd dout19 sky130_fd_sc_hd__dlxtp_1
xsa20 bl20 blb20 tail_fast tail_lp sa_out20 vdd 0 sense_amp
rbl20 fall250 bl20 2k
cbl20 bl20 0 60f
rblb20 rise250 blb20 2k
cblb20 blb20 0 60f
xlatch20 sa_out20 latch_en 0 0 vdd vdd dout20 sky130_fd_sc_hd__dlxtp_1
xsa21 bl21 blb21 tail_fast tail_lp sa_out21 vdd 0 sense_amp
rbl21 fall250 bl21 2k
cbl21 bl21 0 60f
rblb21 rise250 blb21 2k
cblb21 blb21 0 60f
xlatch21 sa_out21 latch_en 0 0 vdd vdd dout21 sky130_fd_sc_hd__dlxtp_1
xsa22 bl22 blb22 tail_fast tail_lp sa_out22 vdd 0 sense_amp
rbl22 fall250 bl22 2k
cbl22 bl22 0 60f
rblb22 rise250 blb22 2k
cblb22 blb22 0 60f
xlatch22 sa_out22 latch_en 0 0 vdd vdd dout22 sky130_fd_sc_hd__dlxtp_1
xsa23 bl23 blb23 tail_fast tail_lp sa_out23 vdd 0 sense_amp
rbl23 fall250 bl23 2k
cbl23 bl23 0 60f
rblb23 rise250 blb23 2k
cblb23 blb23 0 60f
xlatch23 sa_out23 latch_en 0 0 vdd vdd dout23 sky130_fd_sc_hd__dlxtp_1
xsa24 bl24 blb24 tail_fast tail_lp sa_out24 vdd 0 sense_amp
rbl24 rise250 bl24 2k
cbl24 bl24 0 60f
rblb24 fall250 blb24 2k
cblb24 blb24 0 60f
xlatch24 sa_out24 latch_en 0 0 vdd vdd dout24 sky130_fd_sc_hd__dlxtp_1
xsa25 bl25 blb25 tail_fast tail_lp sa_out25 vdd 0 sense_amp
rbl25 rise250 bl25 2k
cbl25 bl25 0 60f
rblb25 fall250 blb25 2k
cblb25 blb25 0 60f
xlatch25 sa_out25 latch_en 0 0 vdd vdd dout25 sky130_fd_sc_hd__dlxtp_1
xsa26 bl26 blb26 tail_fast tail_lp sa_out26 vdd 0 sense_amp
rbl26 rise250 bl26 2k
cbl26 bl26 0 60f
rblb26 fall250 blb26 2k
cblb26 blb26 0 60f
xlatch26 sa_out26 latch_en 0 0 vdd vdd dout26 sky130_fd_sc_hd__dlxtp_1
xsa27 bl27 blb27 tail_fast tail_lp sa_out27 vdd 0 sense_amp
rbl27 rise250 bl27 2k
cbl27 bl27 0 60f
rblb27 fall250 blb27 2k
cblb27 blb27 0 60f
xlatch27 sa_out27 latch_en 0 0 vdd vdd dout27 sky130_fd_sc_hd__dlxtp_1
xsa28 bl28 blb28 tail_fast tail_lp sa_out28 vdd 0 sense_amp
rbl28 rise250 bl28 2k
cbl28 bl28 0 60f
rblb28 fall250 blb28 2k
cblb28 blb28 0 60f
xlatch28 sa_out28 latch_en 0 0 vdd vdd dout28 sky130_fd_sc_hd__dlxtp_1
xsa29 bl29 blb29 tail_fast tail_lp sa_out29 vdd 0 sense_amp
rbl29 rise250 bl29 2k
cbl29 bl29 0 60f
rblb29 fall250 blb29 2k
cblb29 blb29 0 60f
xlatch29 sa_out29 latch_en 0 0 vdd vdd dout29 sky130_fd_sc_hd__dlxtp_1
xsa30 bl30 blb30 tail_fast tail_lp sa_out30 vdd 0 sense_amp
rbl30 rise250 bl30 2k
cbl30 bl30 0 60f
rblb30 fall250 blb30 2k
cblb30 blb30 0 60f
xlatch30 sa_out30 latch_en 0 0 vdd vdd dout30 sky130_fd_sc_hd__dlxtp_1
xsa31 bl31 blb31 tail_fast tail_lp sa_out31 vdd 0 sense_amp
rbl31 rise250 bl31 2k
cbl31 bl31 0 60f
rblb31 fall250 blb31 2k
cblb31 blb31 0 60f
xlatch31 sa_out31 latch_en 0 0 vdd vdd dout31 sky130_fd_sc_hd__dlxtp_1

.options method=gear

.control
set num_threads=1
save vdd dse tail_fast tail_lp dlat latch_en sa_out0 sa_out1 sa_out2 sa_out3 sa_out4 sa_out5 sa_out6 sa_out7 sa_out8 sa_out9 sa_out10 sa_out11 sa_out12 sa_out13 sa_out14 sa_out15 sa_out16 sa_out17 sa_out18 sa_out19 sa_out20 sa_out21 sa_out22 sa_out23 sa_out24 sa_out25 sa_out26 sa_out27 sa_out28 sa_out29 sa_out30 sa_out31
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 dout16 dout17 dout18 dout19 dout20 dout21 dout22 dout23 dout24 dout25 dout26 dout27 dout28 dout29 dout30 dout31 bl0 blb0 bl8 blb8 bl16 blb16 bl24 blb24

echo "sense_enable: fast transient"
tran 5p 28.5n 0 10p
let half = v(vdd)[0]/2
let supply = v(vdd)[0]

* tails and dlat
meas tran tail1 trig v(dse) val=$&half rise=1 targ v(tail_fast) val=$&half rise=1
meas tran tail2 trig v(dse) val=$&half rise=2 targ v(tail_fast) val=$&half rise=2
meas tran dlat1 trig v(dse) val=$&half rise=1 targ v(dlat) val=$&half rise=1
meas tran dlat2 trig v(dse) val=$&half rise=2 targ v(dlat) val=$&half rise=2
meas tran pulse1 trig v(dlat) val=$&half rise=1 targ v(dlat) val=$&half fall=1
meas tran pulse2 trig v(dlat) val=$&half rise=2 targ v(dlat) val=$&half fall=2
meas tran off1 trig v(dlat) val=$&half fall=1 targ v(tail_fast) val=$&half fall=1
meas tran off2 trig v(dlat) val=$&half fall=2 targ v(tail_fast) val=$&half fall=2
meas tran open1 trig v(dlat) val=$&half rise=1 targ v(latch_en) val=$&half rise=1
meas tran open2 trig v(dlat) val=$&half rise=2 targ v(latch_en) val=$&half rise=2
meas tran t_dlat1 when v(dlat)=$&half rise=1
meas tran t_dlat2 when v(dlat)=$&half rise=2
meas tran t_tail1 when v(tail_fast)=$&half rise=1
meas tran t_tail2 when v(tail_fast)=$&half rise=2

* take the split where the tail crosses 50% at the amplifiers
let d100_first = v(bl0)-v(blb0)
let d100_second = v(bl8)-v(blb8)
let d250_first = v(bl16)-v(blb16)
let d250_second = v(bl24)-v(blb24)
meas tran s100_first find d100_first at=$&t_tail1
meas tran s100_second find d100_second at=$&t_tail2
meas tran s250_first find d250_first at=$&t_tail1
meas tran s250_second find d250_second at=$&t_tail2

* find the latest sa_out crossing of the amplifiers that read 1
* An amplifier that reads 0 stays at its idle level, so check that it stays low.
let late1 = 0
let late2 = 0
let zero_peak = 0
foreach k 0 1 2 3 4 5 6 7 16 17 18 19 20 21 22 23
  meas tran t1 when v(sa_out$k)=$&half rise=1
  meas tran p2 max v(sa_out$k) from=17n to=27.2n
  let late1 = max(late1, t1)
  let zero_peak = max(zero_peak, p2)
end
foreach k 8 9 10 11 12 13 14 15 24 25 26 27 28 29 30 31
  meas tran t2 when v(sa_out$k)=$&half rise=1
  meas tran p1 max v(sa_out$k) from=3n to=13.2n
  let late2 = max(late2, t2)
  let zero_peak = max(zero_peak, p1)
end

* count latched bits that are wrong after each clock fall
let errors = 0
foreach k 0 1 2 3 4 5 6 7 16 17 18 19 20 21 22 23
  meas tran q1 find v(dout$k) at=13.8n
  meas tran q2 find v(dout$k) at=27.8n
  let errors = errors + (q1 lt 0.9*supply) + (q2 gt 0.1*supply)
end
foreach k 8 9 10 11 12 13 14 15 24 25 26 27 28 29 30 31
  meas tran q1 find v(dout$k) at=13.8n
  meas tran q2 find v(dout$k) at=27.8n
  let errors = errors + (q1 gt 0.1*supply) + (q2 lt 0.9*supply)
end

* check that the other tail stays off
meas tran idle_tail max v(tail_lp) from=0.5n to=28.5n

let tail_delay_fast_ns = max(tail1, tail2)*1e9
let sa_delay_fast_ns = max(late1 - t_tail1, late2 - t_tail2)*1e9
let dlat_delay_fast_ns = max(dlat1, dlat2)*1e9
let latch_margin_fast_ns = min(t_dlat1 - late1, t_dlat2 - late2)*1e9
let dlat_pulse_fast_ns = min(pulse1, pulse2)*1e9
let tail_off_fast_ns = max(off1, off2)*1e9
let latch_open_fast_ns = max(open1, open2)*1e9
let split_fast_mv = 1000*min(s100_first, s100_second)
let split_wide_fast_mv = 1000*min(s250_first, s250_second)
let zero_peak_fast_v = zero_peak
let idle_tail_fast_v = idle_tail
let latch_errors_fast = errors
print tail_delay_fast_ns sa_delay_fast_ns dlat_delay_fast_ns latch_margin_fast_ns
print dlat_pulse_fast_ns tail_off_fast_ns latch_open_fast_ns split_fast_mv split_wide_fast_mv
print zero_peak_fast_v idle_tail_fast_v latch_errors_fast
set tail_fast = "$&tail_delay_fast_ns"

* run again in low-power mode from the same idle state
alterparam lowpower=1
reset
echo "sense_enable: lp transient"
tran 5p 28.5n 0 10p
let half = v(vdd)[0]/2
let supply = v(vdd)[0]

* tails and dlat
meas tran tail1 trig v(dse) val=$&half rise=1 targ v(tail_lp) val=$&half rise=1
meas tran tail2 trig v(dse) val=$&half rise=2 targ v(tail_lp) val=$&half rise=2
meas tran dlat1 trig v(dse) val=$&half rise=1 targ v(dlat) val=$&half rise=1
meas tran dlat2 trig v(dse) val=$&half rise=2 targ v(dlat) val=$&half rise=2
meas tran pulse1 trig v(dlat) val=$&half rise=1 targ v(dlat) val=$&half fall=1
meas tran pulse2 trig v(dlat) val=$&half rise=2 targ v(dlat) val=$&half fall=2
meas tran off1 trig v(dlat) val=$&half fall=1 targ v(tail_lp) val=$&half fall=1
meas tran off2 trig v(dlat) val=$&half fall=2 targ v(tail_lp) val=$&half fall=2
meas tran open1 trig v(dlat) val=$&half rise=1 targ v(latch_en) val=$&half rise=1
meas tran open2 trig v(dlat) val=$&half rise=2 targ v(latch_en) val=$&half rise=2
meas tran t_dlat1 when v(dlat)=$&half rise=1
meas tran t_dlat2 when v(dlat)=$&half rise=2
meas tran t_tail1 when v(tail_lp)=$&half rise=1
meas tran t_tail2 when v(tail_lp)=$&half rise=2

* take the split where the tail crosses 50% at the amplifiers
let d100_first = v(bl0)-v(blb0)
let d100_second = v(bl8)-v(blb8)
let d250_first = v(bl16)-v(blb16)
let d250_second = v(bl24)-v(blb24)
meas tran s100_first find d100_first at=$&t_tail1
meas tran s100_second find d100_second at=$&t_tail2
meas tran s250_first find d250_first at=$&t_tail1
meas tran s250_second find d250_second at=$&t_tail2

* find the latest sa_out crossing of the amplifiers that read 1
* An amplifier that reads 0 stays at its idle level, so check that it stays low.
let late1 = 0
let late2 = 0
let zero_peak = 0
foreach k 0 1 2 3 4 5 6 7 16 17 18 19 20 21 22 23
  meas tran t1 when v(sa_out$k)=$&half rise=1
  meas tran p2 max v(sa_out$k) from=17n to=27.2n
  let late1 = max(late1, t1)
  let zero_peak = max(zero_peak, p2)
end
foreach k 8 9 10 11 12 13 14 15 24 25 26 27 28 29 30 31
  meas tran t2 when v(sa_out$k)=$&half rise=1
  meas tran p1 max v(sa_out$k) from=3n to=13.2n
  let late2 = max(late2, t2)
  let zero_peak = max(zero_peak, p1)
end

* count latched bits that are wrong after each clock fall
let errors = 0
foreach k 0 1 2 3 4 5 6 7 16 17 18 19 20 21 22 23
  meas tran q1 find v(dout$k) at=13.8n
  meas tran q2 find v(dout$k) at=27.8n
  let errors = errors + (q1 lt 0.9*supply) + (q2 gt 0.1*supply)
end
foreach k 8 9 10 11 12 13 14 15 24 25 26 27 28 29 30 31
  meas tran q1 find v(dout$k) at=13.8n
  meas tran q2 find v(dout$k) at=27.8n
  let errors = errors + (q1 gt 0.1*supply) + (q2 lt 0.9*supply)
end

* check that the other tail stays off
meas tran idle_tail max v(tail_fast) from=0.5n to=28.5n

let tail_delay_lp_ns = max(tail1, tail2)*1e9
let sa_delay_lp_ns = max(late1 - t_tail1, late2 - t_tail2)*1e9
let dlat_delay_lp_ns = max(dlat1, dlat2)*1e9
let latch_margin_lp_ns = min(t_dlat1 - late1, t_dlat2 - late2)*1e9
let dlat_pulse_lp_ns = min(pulse1, pulse2)*1e9
let tail_off_lp_ns = max(off1, off2)*1e9
let latch_open_lp_ns = max(open1, open2)*1e9
let split_lp_mv = 1000*min(s100_first, s100_second)
let split_wide_lp_mv = 1000*min(s250_first, s250_second)
let zero_peak_lp_v = zero_peak
let idle_tail_lp_v = idle_tail
let latch_errors_lp = errors
print tail_delay_lp_ns sa_delay_lp_ns dlat_delay_lp_ns latch_margin_lp_ns
print dlat_pulse_lp_ns tail_off_lp_ns latch_open_lp_ns split_lp_mv split_wide_lp_mv
print zero_peak_lp_v idle_tail_lp_v latch_errors_lp
set tail_lp = "$&tail_delay_lp_ns"

* the slower tail of the two modes
let tail_delay_ns = max($tail_fast, $tail_lp)
print tail_delay_ns
.endc

.end
