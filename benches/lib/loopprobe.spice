* dchold: holds a node pair's voltage at DC, open at every frequency that the stability bench sweeps
* vh sets v(p) - v(n) through lh, and rh switches the hold (1 ohm on, 1e30 ohm off). For .op and .ac
* the bench sets lh to 1e18 H, open from 0.1 Hz up against the 0.1 to 2 pF of a held node. lh is 1 H
* otherwise because ngspice's transient can't take 1e18 H; the hold is off in the transient anyway.
.subckt dchold p n
rh p m 1e30
lh m h 1
vh h n dc 0
.ends dchold
