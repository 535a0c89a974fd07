* current-controlled voltage amplifier: w - vcm = (gmB/gmC)(z - vcm), r_w = 1/gmC
.subckt ccva z w wf vcm gp gn ibb ibbx ibc ibcx vdd vss

* cell B, base unit and extra unit
xb z vcm w ibb vdd vss ag_cell
xbx z vcm w ibbx vdd vss ag_cell

* cell C, inverting input on wf, which the level above joins to w
xc vcm wf w ibc vdd vss ag_cell
xcx vcm wf w ibcx vdd vss ag_cell

* Where cell B has more units than cell C, an overload of z lets cell B outdrive cell C, w runs
* to a rail and the loop falls into a limit cycle. The clamp stays off inside vcm +- 0.3 V and
* returns the missing current beyond it.
xclamp w gp gn vdd vss w_clamp

.ends ccva
