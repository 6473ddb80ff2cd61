* ------------------------------------------------------------------------------
* solver.inc  --  solver settings of the transient benches
* ------------------------------------------------------------------------------
* The shunts give the floating plates of the switched capacitors a DC path.
* The stops on 'timestep too small' are cured by the step window, not here.
.options reltol=1e-3 chgtol=1e-13 abstol=1e-11 xtrtol=7 rshunt=1e12
