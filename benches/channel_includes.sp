.include ../circuits/ota.sp
.include ../circuits/ota_damp.sp
.include ../circuits/input_ota.sp
.include ../circuits/gyrator.sp
.include ../circuits/dac.sp
.include ../circuits/comparator.sp
.include ../circuits/channel.sp
.include fixture.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
