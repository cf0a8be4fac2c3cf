* SHUNT MODEL
* The bench forces the battery current (tone plus load) into node shunt.
* The chip's ground is the far end of the 10 mOhm shunt, and each sense
* line reaches its pin through 100 Ohm with 10 pF at the pin.
.subckt shunt_model shunt sensep sensen
rshunt shunt 0 10m
rlinep shunt sensep 100
clinep sensep 0 10p
rlinen 0 sensen 100
clinen sensen 0 10p
.ends
