* ----------------------------------------------------------------------------
* chain_loads.spice  mean vswing load of both drivers' chains
* ----------------------------------------------------------------------------

* Both drivers' chains as their mean current on vswing, as a resistor:
* 2.71 mA at 0.864 V with all 16 units on and 0.619 mA at 0.883 V with 3
* on, from 30 ns of both real drivers on the drawn core at tt. Measure again
* whenever the last stages change.
.param rchains_k16 = 318
.param rchains_k3  = 1428
