# Model refused the 10 kHz core's node A at hot corners

The model bench stopped in its 10 kHz tone sweep at ff_hot, at ff_hot with vdd 1.08 V and at ss_cold with 70 C (`make records-spread`, which runs `signoff sim benches/crossings.toml model --corner ff_hot --samples 0 -j 1` and the other points into build/records). The model's parameter check refused model10k.txt, whose go_a was -0.031 nS at ff_hot.

go_a is the real part of node A's admittance at the channel's centre, read from the core deck. On the 10 kHz core it falls with the square of frequency, from 0.20 nS at 100 Hz and 0.18 nS at 3 kHz to -0.03 nS at 10 kHz and -1.6 nS at 30 kHz (core10k.txt at ff_hot), as a coupling capacitance through a lagging path would give. At 1 kHz the same term is a hundred times smaller, so the 1 kHz core never showed it. The value is real at f0 and moves Q by about 0.5%, so it belongs in the model.

Fix: rtl/channel_model.sv takes a conductance below zero and refuses only one that would leave the pole pair or the loop's DC gain undamped, (gm3 + go_B)/C_B + go_A/C_A and gm1 gm2 + go_A (gm3 + go_B) above zero. tests/test_model.py covers both cases. tb/records.py now stops on a model run that printed no figures, because a run that stopped in its sweep leaves both parameter files behind.
