* AGORAM wire estimates for the nets that no drawn block carries yet
* The drawn blocks carry their own wires in their extractions. What remains here is removed as
* the blocks that carry it are drawn.

* wordline wire of the decoder strip, about 50 um across 16 columns at the schematic decoder
.subckt agoram_wordline_wires wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vss
cwire_wl0 wl0 vss 8f
cwire_wl1 wl1 vss 8f
cwire_wl2 wl2 vss 8f
cwire_wl3 wl3 vss 8f
cwire_wl4 wl4 vss 8f
cwire_wl5 wl5 vss 8f
cwire_wl6 wl6 vss 8f
cwire_wl7 wl7 vss 8f
cwire_wl8 wl8 vss 8f
cwire_wl9 wl9 vss 8f
cwire_wl10 wl10 vss 8f
cwire_wl11 wl11 vss 8f
cwire_wl12 wl12 vss 8f
cwire_wl13 wl13 vss 8f
cwire_wl14 wl14 vss 8f
cwire_wl15 wl15 vss 8f
.ends agoram_wordline_wires

* sleep line from the power block across the 16 columns, about 50 um of met1
.subckt agoram_sleep_wire slp vss
cwire_slp slp vss 10f
.ends agoram_sleep_wire
