* cornerdeck_kitlib: model library of the made-up kit nokit, read as libs.tech/combined/sky130.lib.spice
.lib tt
.param sw_polycd = 0.0
.param sw_activecd = 1e-9
.param derived_cd = {2*sw_activecd}
.include models.spice
.endl tt
