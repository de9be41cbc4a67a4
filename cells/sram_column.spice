* SRAM column
.subckt sram_column wl31 wl30 wl29 wl28 wl27 wl26 wl25 wl24 wl23 wl22 wl21 wl20 wl19 wl18 wl17 wl16 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 pre_n wr_en din tail_fast tail_lp out bl blb vdd vss

* cells, row 31 at the far end from the sense amplifier
xcell31 wl31 bl blb vdd vss sram_cell
xcell30 wl30 bl blb vdd vss sram_cell
xcell29 wl29 bl blb vdd vss sram_cell
xcell28 wl28 bl blb vdd vss sram_cell
xcell27 wl27 bl blb vdd vss sram_cell
xcell26 wl26 bl blb vdd vss sram_cell
xcell25 wl25 bl blb vdd vss sram_cell
xcell24 wl24 bl blb vdd vss sram_cell
xcell23 wl23 bl blb vdd vss sram_cell
xcell22 wl22 bl blb vdd vss sram_cell
xcell21 wl21 bl blb vdd vss sram_cell
xcell20 wl20 bl blb vdd vss sram_cell
xcell19 wl19 bl blb vdd vss sram_cell
xcell18 wl18 bl blb vdd vss sram_cell
xcell17 wl17 bl blb vdd vss sram_cell
xcell16 wl16 bl blb vdd vss sram_cell
xcell15 wl15 bl blb vdd vss sram_cell
xcell14 wl14 bl blb vdd vss sram_cell
xcell13 wl13 bl blb vdd vss sram_cell
xcell12 wl12 bl blb vdd vss sram_cell
xcell11 wl11 bl blb vdd vss sram_cell
xcell10 wl10 bl blb vdd vss sram_cell
xcell9 wl9 bl blb vdd vss sram_cell
xcell8 wl8 bl blb vdd vss sram_cell
xcell7 wl7 bl blb vdd vss sram_cell
xcell6 wl6 bl blb vdd vss sram_cell
xcell5 wl5 bl blb vdd vss sram_cell
xcell4 wl4 bl blb vdd vss sram_cell
xcell3 wl3 bl blb vdd vss sram_cell
xcell2 wl2 bl blb vdd vss sram_cell
xcell1 wl1 bl blb vdd vss sram_cell
xcell0 wl0 bl blb vdd vss sram_cell

* periphery
xpre pre_n bl blb vdd precharge
xwd wr_en din bl blb vdd vss write_driver
xsa bl blb tail_fast tail_lp out vdd vss sense_amp

.ends sram_column
