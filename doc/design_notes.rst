Design notes
============

Each entry is a failure met while bringing up the first-cut macro, with its cause and the fix.
The figures come from ``signoff sim signoff/agoram.toml read_access --corner tt`` unless another
run is named.

Bitline split of 1.7 V at sense enable
--------------------------------------

The first control block started SAE from the dummy wordline through four inverters, the
end-of-pulse gate, the done latch and a NAND3 with its driver, about nine stages. The bitline
falls at about 2 mV/ps at the typical corner, so SAE fired 0.6 ns after the wordline and the split
was 1.73 V. The wordline stayed up far longer than the read needed.

Fix: the far end of the dummy wordline drives SAE directly through one OAI gate
(``ck`` and not ``we`` and (``dwl`` or ``done``)) and the SAE driver, and the done latch now only
holds SAE until CLK falls. The four-inverter buffer on the dummy wordline stays, but only for the
write end delay.

Word 0 read with half the split of word 15
------------------------------------------

With SAE fired from the dummy wordline, word 0 read with a 348 mV split and word 15 with 703 mV.
The address flip-flops settle 0.37 ns after CLK, and the six-stage settling chain released the
wordline pulse only 0.06 ns later. The predecode of an inverted address bit (address inverter,
NAND2, inverter) then arrived after the pulse, so wordline 0 rose 0.1 ns after the dummy
wordline, which has no address to wait for.

Fix: a twelve-stage settling chain, so the pulse starts after the slowest predecode and the dummy
wordline never leads a real one. Both reads then split by the same amount.

SAE driver too weak for sixteen sense amplifiers
------------------------------------------------

The SAE driver (4/2 um) drove about 100 fF of tails, precharge gates and wire, and its slow edge
let the split grow to 870 mV. Fix: a 12/6 um driver from an OAI of twice the width, which gave
632 mV at the typical corner.
