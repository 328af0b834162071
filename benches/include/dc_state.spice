* ----------------------------------------------------------------------------
* dc_state.spice   operating point with en held low
* ----------------------------------------------------------------------------

* 10 Gohm from every node to ground (0.1 nA at 1 V), because the flying
* capacitors, bootstrap rails and pump plates have no DC path of their own.
.options rshunt=1e10

* vtri and vdbl are guided to vdd, where a part powered up with en low finds
* them. Without the guide the solver at ss_cold can land on a point that is
* no DC state, and a transient from it throws vtri to -0.71 V in 2 ps. A
* nodeset is let go before the solution, so a rail that nothing holds still
* settles where its leakage leaves it.
.nodeset v(xdut.vtri)={vdd} v(xdut.vdbl)={vdd}
