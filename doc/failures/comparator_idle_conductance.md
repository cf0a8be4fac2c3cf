# The idle comparator's input conductance at ff_hot

With the double-sampled read the preamplifier pair became short and wide (120/0.5 um a side, W/L 240) to keep its tail above 4 UT at node B's common mode. While calibration is idle the pair's drains sit at vss and its gates at node B, about 1.0 V at ff_hot, so the gate current through the pair's and the neutralizing dummies' overlap grows with their width. The model bench's comparator deck at ff_hot (`signoff sim signoff/nonexcess.toml model --corner ff_hot --samples 0 --out build/model_ff_hot`) gives 0.86 nS of differential input conductance for the idle comparator (0.14 nS at tt, 0.02 nS at ss_cold), node B's go_b rises to 1.18 nS, and Q at ff_hot falls from 7.93 with the earlier 40/2.6 um pair to 7.65.

We tried the pair at 40/0.2 um (W/L 200) with dummies of 20 um. The same model bench gave go_b 0.61 nS and Q 7.91 at ff_hot, but the comparator bench (`signoff sim signoff/nonexcess.toml comparator --corner ff_hot --at temp=0,70 --samples 0`) left the tail only 4.25 UT at ff and 0 C, and 4.14 UT there at 1.08 V, because the short pair's threshold rises. The tail headroom row has more at stake than 0.25 in Q, which stays inside 6 to 11 with 1.65 to spare, so the pair stays at 120/0.5 um. A series switch that opens the loads while idle, so that the drains rise to the tail, would remove most of this conductance and has not been built.
