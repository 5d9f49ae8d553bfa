* AGORAM column of 16 bitcells with its bitline periphery
.subckt agoram_column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wp sae d dout vddp vdd vssa vss

* cells
xc0 bl blb wl0 vdd vssa vss agoram_bitcell
xc1 bl blb wl1 vdd vssa vss agoram_bitcell
xc2 bl blb wl2 vdd vssa vss agoram_bitcell
xc3 bl blb wl3 vdd vssa vss agoram_bitcell
xc4 bl blb wl4 vdd vssa vss agoram_bitcell
xc5 bl blb wl5 vdd vssa vss agoram_bitcell
xc6 bl blb wl6 vdd vssa vss agoram_bitcell
xc7 bl blb wl7 vdd vssa vss agoram_bitcell
xc8 bl blb wl8 vdd vssa vss agoram_bitcell
xc9 bl blb wl9 vdd vssa vss agoram_bitcell
xc10 bl blb wl10 vdd vssa vss agoram_bitcell
xc11 bl blb wl11 vdd vssa vss agoram_bitcell
xc12 bl blb wl12 vdd vssa vss agoram_bitcell
xc13 bl blb wl13 vdd vssa vss agoram_bitcell
xc14 bl blb wl14 vdd vssa vss agoram_bitcell
xc15 bl blb wl15 vdd vssa vss agoram_bitcell

* periphery
xpre bl blb pre_b vddp vdd agoram_precharge
xwrite bl blb wp d vddp vdd vss agoram_write_driver
xsense bl blb sae dout vddp vdd vss agoram_sense_amp

.ends agoram_column
