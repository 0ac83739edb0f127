* The cells of bench tester
* core
.subckt core rfp rfn
.ends core
