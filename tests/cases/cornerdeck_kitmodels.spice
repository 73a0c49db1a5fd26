* cornerdeck_kitmodels: device subcircuits of the made-up kit nokit, read as models.spice
.subckt direct_fet d g s b
.param l = 1 w = 1
Mdirect d g s b dmodel l = {l} w = {w}
* lint follows sw_polycd, sw_polycd_x is another parameter
.model dmodel nmos level = 54 lint = {1e-8-SW_POLYCD} wint = {sw_activecd} xl = {sw_polycd_x}
.ends direct_fet

.subckt indirect_fet d g s b
Mind d g s b imodel
.model imodel nmos level = 54 wint = {derived_cd}
.ends indirect_fet

.subckt inner_fet d g s b
Minner d g s b jmodel
.model jmodel nmos level = 54 lint = {sw_polycd}
.ends inner_fet

.subckt nested_fet d g s b
Xin d g s b inner_fet
.ends nested_fet

.subckt plain_fet d g s b
Mplain d g s b pmodel
.model pmodel pmos level = 54
.ends plain_fet

.param sw_polycd_x = 0
.model global_model nmos level = 54 lint = {sw_polycd}
