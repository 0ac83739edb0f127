* The cells of bench rx
* core, extracted by the project
* core
.subckt core rfp rfn
.ends core
