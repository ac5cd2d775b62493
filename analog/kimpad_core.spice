* ------------------------------------------------------------------------------
* kimpad_core.spice  --  gm-stage and CCO, the drawn cell
* ------------------------------------------------------------------------------

.subckt kimpad_core vdd vss inp inn out ib_gm ib_cco
xgm  vdd vss inp inn ictrl ib_gm kimpad_gm
xcco vdd vss ictrl ib_cco out kimpad_cco
.ends kimpad_core
