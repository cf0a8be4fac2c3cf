# Runt strobe at the first read of each trial

The search entered its read state on the clk edge after the twelfth settling rise of the tone. The strobe is decoded from the state and from tone_q, and both changed on that edge, so the decode passed a zero-width pulse whenever the state flop won the race. Icarus showed it at 13.031 ms in the first trial and once in every trial after. The logic bench's model took it as a strobe and read node B 1 ms before the real read, and on silicon it would be a runt pulse on the latch clock. The transistor cal bench did not show it, since d_cosim passed no zero-width output to ngspice.

Fix: the search now enters the read state at the tone's fall after the twelfth rise, where tone_rose is already low. The reads fall on the same tone edges as before. The scoreboard of the logic bench counts any strobe that is not at a read edge of a trial.
