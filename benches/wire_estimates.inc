* AGORAM wire estimates for the nets that no drawn block carries yet
* The drawn blocks carry their own wires in their extractions. What remains here is removed as
* the blocks that carry it are drawn.

* sleep line from the power block across the 16 columns, about 50 um of met1
.subckt agoram_sleep_wire slp vss
cwire_slp slp vss 10f
.ends agoram_sleep_wire
