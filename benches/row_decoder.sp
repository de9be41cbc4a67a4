* Row decoder timing and wordline isolation

.include $ROOT/cells/row_decoder.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vrow core 0 {vdd}

* input buffer, about a flip-flop's output stage
.subckt input_buffer in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends input_buffer

* stimulus with 100 ps ramps
* The address goes from 0 to 31 and back while row_en is low, and row_en pulses after each change.
vaddr addr_in 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
vrowen row_en_in 0 pwl(0 0 2.5n 0 2.6n {vdd} 4.5n {vdd} 4.6n 0 7.5n 0 7.6n {vdd} 9.5n {vdd} 9.6n 0)

xb4 addr_in addr4 vdd vss input_buffer
xb3 addr_in addr3 vdd vss input_buffer
xb2 addr_in addr2 vdd vss input_buffer
xb1 addr_in addr1 vdd vss input_buffer
xb0 addr_in addr0 vdd vss input_buffer
xbe row_en_in row_en vdd vss input_buffer

* address and row_en wires, about 60 um each
ca4 addr4 vss 10f
ca3 addr3 vss 10f
ca2 addr2 vss 10f
ca1 addr1 vss 10f
ca0 addr0 vss 10f
cen row_en vss 10f

* cut_n sits at the supply, as through a write or before a read's tail turns on
xdut addr4 addr3 addr2 addr1 addr0 row_en core wl31 wl30 wl29 wl28 wl27 wl26 wl25 wl24 wl23 wl22 wl21 wl20 wl19 wl18 wl17 wl16 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 core vss row_decoder

* wordline 31 with its 32 cells along 100 um of metal1
* The wire is estimated at 0.2 fF/um and 0.9 ohm/um (0.14 um wide), split into one segment per cell.
* Bitlines are held at vdd. Row 31 is read at its far end (column 31).
rw0 wl31 w0 2.8
cw0 w0 vss 0.63f
rw1 w0 w1 2.8
cw1 w1 vss 0.63f
rw2 w1 w2 2.8
cw2 w2 vss 0.63f
rw3 w2 w3 2.8
cw3 w3 vss 0.63f
rw4 w3 w4 2.8
cw4 w4 vss 0.63f
rw5 w4 w5 2.8
cw5 w5 vss 0.63f
rw6 w5 w6 2.8
cw6 w6 vss 0.63f
rw7 w6 w7 2.8
cw7 w7 vss 0.63f
rw8 w7 w8 2.8
cw8 w8 vss 0.63f
rw9 w8 w9 2.8
cw9 w9 vss 0.63f
rw10 w9 w10 2.8
cw10 w10 vss 0.63f
rw11 w10 w11 2.8
cw11 w11 vss 0.63f
rw12 w11 w12 2.8
cw12 w12 vss 0.63f
rw13 w12 w13 2.8
cw13 w13 vss 0.63f
rw14 w13 w14 2.8
cw14 w14 vss 0.63f
rw15 w14 w15 2.8
cw15 w15 vss 0.63f
rw16 w15 w16 2.8
cw16 w16 vss 0.63f
rw17 w16 w17 2.8
cw17 w17 vss 0.63f
rw18 w17 w18 2.8
cw18 w18 vss 0.63f
rw19 w18 w19 2.8
cw19 w19 vss 0.63f
rw20 w19 w20 2.8
cw20 w20 vss 0.63f
rw21 w20 w21 2.8
cw21 w21 vss 0.63f
rw22 w21 w22 2.8
cw22 w22 vss 0.63f
rw23 w22 w23 2.8
cw23 w23 vss 0.63f
rw24 w23 w24 2.8
cw24 w24 vss 0.63f
rw25 w24 w25 2.8
cw25 w25 vss 0.63f
rw26 w25 w26 2.8
cw26 w26 vss 0.63f
rw27 w26 w27 2.8
cw27 w27 vss 0.63f
rw28 w27 w28 2.8
cw28 w28 vss 0.63f
rw29 w28 w29 2.8
cw29 w29 vss 0.63f
rw30 w29 w30 2.8
cw30 w30 vss 0.63f
rw31 w30 w31 2.8
cw31 w31 vss 0.63f
xc0 w0 vdd vdd vdd vss sram_cell
xc1 w1 vdd vdd vdd vss sram_cell
xc2 w2 vdd vdd vdd vss sram_cell
xc3 w3 vdd vdd vdd vss sram_cell
xc4 w4 vdd vdd vdd vss sram_cell
xc5 w5 vdd vdd vdd vss sram_cell
xc6 w6 vdd vdd vdd vss sram_cell
xc7 w7 vdd vdd vdd vss sram_cell
xc8 w8 vdd vdd vdd vss sram_cell
xc9 w9 vdd vdd vdd vss sram_cell
xc10 w10 vdd vdd vdd vss sram_cell
xc11 w11 vdd vdd vdd vss sram_cell
xc12 w12 vdd vdd vdd vss sram_cell
xc13 w13 vdd vdd vdd vss sram_cell
xc14 w14 vdd vdd vdd vss sram_cell
xc15 w15 vdd vdd vdd vss sram_cell
xc16 w16 vdd vdd vdd vss sram_cell
xc17 w17 vdd vdd vdd vss sram_cell
xc18 w18 vdd vdd vdd vss sram_cell
xc19 w19 vdd vdd vdd vss sram_cell
xc20 w20 vdd vdd vdd vss sram_cell
xc21 w21 vdd vdd vdd vss sram_cell
xc22 w22 vdd vdd vdd vss sram_cell
xc23 w23 vdd vdd vdd vss sram_cell
xc24 w24 vdd vdd vdd vss sram_cell
xc25 w25 vdd vdd vdd vss sram_cell
xc26 w26 vdd vdd vdd vss sram_cell
xc27 w27 vdd vdd vdd vss sram_cell
xc28 w28 vdd vdd vdd vss sram_cell
xc29 w29 vdd vdd vdd vss sram_cell
xc30 w30 vdd vdd vdd vss sram_cell
xc31 w31 vdd vdd vdd vss sram_cell

* other wordlines, 64 access gates lumped into one device plus the same wire
xl0 vss wl0 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl0 wl0 vss 20f
xl1 vss wl1 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl1 wl1 vss 20f
xl2 vss wl2 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl2 wl2 vss 20f
xl3 vss wl3 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl3 wl3 vss 20f
xl4 vss wl4 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl4 wl4 vss 20f
xl5 vss wl5 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl5 wl5 vss 20f
xl6 vss wl6 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl6 wl6 vss 20f
xl7 vss wl7 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl7 wl7 vss 20f
xl8 vss wl8 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl8 wl8 vss 20f
xl9 vss wl9 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl9 wl9 vss 20f
xl10 vss wl10 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl10 wl10 vss 20f
xl11 vss wl11 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl11 wl11 vss 20f
xl12 vss wl12 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl12 wl12 vss 20f
xl13 vss wl13 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl13 wl13 vss 20f
xl14 vss wl14 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl14 wl14 vss 20f
xl15 vss wl15 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl15 wl15 vss 20f
xl16 vss wl16 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl16 wl16 vss 20f
xl17 vss wl17 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl17 wl17 vss 20f
xl18 vss wl18 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl18 wl18 vss 20f
xl19 vss wl19 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl19 wl19 vss 20f
xl20 vss wl20 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl20 wl20 vss 20f
xl21 vss wl21 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl21 wl21 vss 20f
xl22 vss wl22 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl22 wl22 vss 20f
xl23 vss wl23 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl23 wl23 vss 20f
xl24 vss wl24 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl24 wl24 vss 20f
xl25 vss wl25 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl25 wl25 vss 20f
xl26 vss wl26 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl26 wl26 vss 20f
xl27 vss wl27 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl27 wl27 vss 20f
xl28 vss wl28 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl28 wl28 vss 20f
xl29 vss wl29 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl29 wl29 vss 20f
xl30 vss wl30 vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.3 ad=15.59 as=15.59 pd=108.1 ps=108.1
cl30 wl30 vss 20f

* start each cell with q low, so none sits metastable at the operating point
.ic v(xc0.q)=0 v(xc1.q)=0 v(xc2.q)=0 v(xc3.q)=0 v(xc4.q)=0 v(xc5.q)=0 v(xc6.q)=0 v(xc7.q)=0 v(xc8.q)=0 v(xc9.q)=0 v(xc10.q)=0 v(xc11.q)=0 v(xc12.q)=0 v(xc13.q)=0 v(xc14.q)=0 v(xc15.q)=0 v(xc16.q)=0 v(xc17.q)=0 v(xc18.q)=0 v(xc19.q)=0 v(xc20.q)=0 v(xc21.q)=0 v(xc22.q)=0 v(xc23.q)=0 v(xc24.q)=0 v(xc25.q)=0 v(xc26.q)=0 v(xc27.q)=0 v(xc28.q)=0 v(xc29.q)=0 v(xc30.q)=0 v(xc31.q)=0

.tran 5p 11n

.control
save addr4 row_en xdut.d0 xdut.d31 w31 core vrow#branch wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31
echo "row_decoder: transient"
run
let half = v(core)[0]/2
let high = v(core)[0]*0.9
let low = v(core)[0]*0.1

* decode, 0 to 31 and back
echo "row_decoder: decode"
meas tran up31 trig v(addr4) val=$&half rise=1 targ v(xdut.d31) val=$&half rise=1
meas tran down0 trig v(addr4) val=$&half rise=1 targ v(xdut.d0) val=$&half fall=1
meas tran up0 trig v(addr4) val=$&half fall=1 targ v(xdut.d0) val=$&half rise=1
meas tran down31 trig v(addr4) val=$&half fall=1 targ v(xdut.d31) val=$&half fall=1
let decode = max(max(up31, down0), max(up0, down31))

* wordline 31 at its far end
echo "row_decoder: wordline"
meas tran rise trig v(row_en) val=$&half rise=1 targ v(w31) val=$&high rise=1
meas tran fall trig v(row_en) val=$&half fall=1 targ v(w31) val=$&low fall=1

* unselected wordlines, through both address changes and both row_en pulses
echo "row_decoder: unselected wordlines"
let other = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  meas tran m$k max v(wl$k) from=0 to=11n
  let other = max(other, m$k)
end
meas tran m0 max v(wl0) from=0 to=6n
meas tran m31 max v(wl31) from=6n to=11n
let other = max(other, max(m0, m31))

* supply energy of the second access, address change and row_en pulse
meas tran q integ vrow#branch from=5.5n to=11n
let energy = -q*v(core)[0]

let decode_ns = decode*1e9
let wl_rise_ns = rise*1e9
let wl_fall_ns = fall*1e9
let max_other_wl_v = other
let access_energy_pj = energy*1e12
print decode_ns wl_rise_ns wl_fall_ns max_other_wl_v access_energy_pj
.endc

.end
