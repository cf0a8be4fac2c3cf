# Gate leakage starved the OTA references

At ff_hot the gate current of the long folding sinks (about 3 pA/um^2 at 0.2 V) took up to 25% of an Itail/8 reference branch. gm2's CMFB then hit its limit, node B rose to 1.25 V, gm1's tail lost its headroom and node A fell to 0.09 V.

Fix: the sinks are fed from an Itail/4 reference with 30 um^2 devices, which brings the leakage down to 2 to 3% of the branch. The larger sinks cost some offset, which the offset bench measures. Seen in the core_ac bench at ff_hot.
