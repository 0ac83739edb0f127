* Jujra bench front: supply, antenna path and LO source

* Supply
vsupply vdd 0 {vdd}

* Antenna impedance, bond wire at Q of 20 and pad
rsource antenna ant_r 50
lbond ant_r bond 0.5n
rbond bond pad {2*3.14159265*frf*0.5n/20}
cpad pad 0 60f

* LO at twice the RF, 0 dBm available from 50 ohm a side
.param lo_pk=0.632
vlo_p lo_src_p 0 dc 0 sin(0 {lo_pk} {2*frf} 0 0 0)
vlo_n lo_src_n 0 dc 0 sin(0 {lo_pk} {2*frf} 0 0 180)
rlo_p lo_src_p lo2x_p 50
rlo_n lo_src_n lo2x_n 50

* TIA outputs into the next stage's input capacitance
cload_ip ip 0 1p
cload_in in 0 1p
cload_qp qp 0 1p
cload_qn qn 0 1p
