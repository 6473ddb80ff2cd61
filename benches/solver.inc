* ------------------------------------------------------------------------------
* solver.inc  --  solver settings of the transient benches
* ------------------------------------------------------------------------------
* Every transient bench of clkgen, the filter or the whole macro takes these
* settings, and the long ones add the step window (benches/window.inc). The
* 1 TOhm shunts give the floating plates of the switched capacitors a defined
* DC path. reltol 1e-3, a charge tolerance of 0.1 pC and ngspice's own
* truncation tolerance of 7 in place of XSPICE's 1 take a third of the time
* points of signoff's reltol 1e-4. The absolute current tolerance is 10 pA.
* None of these settings causes or cures the stops on 'timestep too small'
* (Chain design notes, section 3).
.options reltol=1e-3 chgtol=1e-13 abstol=1e-11 xtrtol=7 rshunt=1e12
