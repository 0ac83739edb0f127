* The cells of bench rx
* core
.subckt core rfp rfn
.ends core
