* Simulator settings of the benches that hold charge on x, p1, p2 and cds

* Charge on x is a few femtocoulombs, so the charge and current tolerances
* sit far below ngspice's defaults.
.option gmin=1e-15 abstol=1e-16 chgtol=1e-19 reltol=1e-4

* Under the simulator's HSPICE compatibility some mismatch samples find no DC
* solution, and the transient fallback then starts the frame with the bias
* not yet started. A 1e15 Ohm shunt on every node, the size of gmin, gives
* each sample its operating point.
.option rshunt=1e15
