# A restarted search ran past the cal bench's end

The cal bench stopped its search transient at a fixed 104 ms, past one clean search (done rises at 100.03 ms). At tt and 0 C (`signoff sim signoff/nonexcess.toml cal --corner tt --samples 0 --out build/cal_tt`, which also runs the crossing rows' 0 and 70 C at tt) the search had not finished there, and the bench failed on its measure of done.

At that point f0 at code 10 lies on the tone. Node B at the read edges was 0.09 mV at code 10 in the trial, and 0.02 mV in the recheck of the code above the result, so the two reads of the same code fell on either side of the dead band. The recheck then contradicted the result and restarted the search, as the logic does after a load step, and all three searches ended the same way. The last result was code 9, -1.82% after calibration, within the specification.

The transient now runs until done has risen and settled (a stop condition on done through a 10 us RC in the deck) with room for three searches, 300 ms. A clean search costs no more than before, and a search with restarts is judged at its own end. At tt and 0 C the run took 296 ms of search and 689 s on one thread, so the bench's time-out is 30 minutes.
