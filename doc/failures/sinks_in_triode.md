# Folding sinks in triode

The first loop OTA took its NMOS cascode gate from the sink's own gate. That put the folding node only about 5 UT above vss, while the long and narrow sinks run in moderate inversion and need 0.14 to 0.19 V of Vds to saturate. The sinks came up 10 to 20% short and the CMFB ran into its limit.

Fix: the cascode gate now comes from its own stack, a sink replica under a diode at ten times the cascode's current density. The folding node sits about one sink Vgs plus 60 mV above vss. Seen and fixed in the ota_gain and core_ac benches at tt.
