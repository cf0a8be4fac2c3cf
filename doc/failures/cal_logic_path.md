# Cal bench lost its logic build

The cal bench compiled its own copy of the search into each run folder, although `make logic` builds build/cal_cosim.vvp from the same sources. When the search deck named that build by its absolute path, the d_cosim device could not open it (cal bench at tt and ss_cold), because ngspice lowers the case of every string in a deck and the path held capitals.

Fix: the bench links build/cal_cosim.vvp into its run folder under the lower-case name that the deck gives d_cosim. It stops with a message naming `make logic` when the build is missing or older than benches/cal_cosim.sv or rtl/calibration.sv.
