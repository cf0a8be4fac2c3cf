.include ../circuits/ota.sp
.include ../circuits/ota_damp.sp
.include ../circuits/input_ota.sp
.include ../circuits/gyrator.sp
.include ../circuits/dac.sp
.include ../circuits/comparator.sp
.include ../circuits/channel.sp
.include fixture.sp
