.include ../circuits/ota.sp
.include ../circuits/ota_damp.sp
.include ../circuits/input_ota.sp
.include ../circuits/gyrator.sp
.include ../circuits/ota10k.sp
.include ../circuits/ota_damp10k.sp
.include ../circuits/input_ota10k.sp
.include ../circuits/gyrator10k.sp
.include ../circuits/dac.sp
.include ../circuits/comparator.sp
.include ../circuits/channel.sp
.include fixture.sp
