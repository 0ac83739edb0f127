* The cells of bench tester
* core, extracted by the project
* core
.subckt core rfp rfn
.ends core
