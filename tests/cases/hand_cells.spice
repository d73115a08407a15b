* Circuits with closed-form responses for the measurement tests

* straight wire of 2 kohm, loaded by the deck's own capacitor
.subckt rcnet Y A VDD VSS
r1 A Y 2k
.ends

* ideal switches: Y pulled up through 2 kohm while A is above vdd/2, down through 1 kohm below it,
* with 5 fF on A
.subckt swbuf Y A VDD VSS
sup VDD Y A VSS swup
sdown Y VSS VSS A swdown
cin A VSS 5f
.model swup sw vt=0.6 vh=0 ron=2k roff=1e12
.model swdown sw vt=-0.6 vh=0 ron=1k roff=1e12
.ends
