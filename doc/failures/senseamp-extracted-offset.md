# Sense amplifier: systematic offset of the extracted latch

With the drawn sense amplifier, `signoff sim signoff/homram.toml sa_offset --corner tt` read -8.83 mV against +0.08 mV on the schematic, outside the 3 mV of the sense_offset row. Copies of the offset deck showed that the extracted capacitance caused it, and swapping the heights of the two cross-couple wires in the drawing turned the offset into +7.97 mV. The wire from OR to the left latch gate ran under the wire from OL to the right gate all the way across. The lower wire had 0.05 fF more to ground (OR 1.473 fF against OL 1.421 fF), and the upper one, next to the n-fet band, had more to XL, XR and the tail.

Both latch gates are now contacted at the same height. Each wire runs low on the side of its gate and high on the side of its drain, and they cross on the axis, OR in local interconnect over a poly jumper of OL. The jumper alone loaded OL by 0.14 fF and gave +8 mV, so a 0.8 um poly stub on the OR latch gate balances it. The extracted amplifier now reads +0.23, +0.08, +0.39, +0.08 and +0.08 mV at tt, ss, ff, sf and fs. The output row was left unchanged, because making its capacitances equal in a copy of the deck moved the offset by less than the 0.16 mV bisection step.
