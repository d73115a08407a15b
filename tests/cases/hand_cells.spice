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

* ideal three-state buffer: Z follows A through a 1 kohm switch while TE_B is below vdd/2, and is
* open above it
.subckt swtri Z A TE_B VDD VSS
edrive drive VSS A VSS 1
sen drive Z VSS TE_B swen
.model swen sw vt=-0.6 vh=0 ron=1k roff=1e12
.ends

* a three-state buffer whose output never turns off: Z follows A through 1 kohm whatever TE_B is
.subckt swstuck Z A TE_B VDD VSS
edrive drive VSS A VSS 1
rout drive Z 1k
.ends
