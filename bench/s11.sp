* Jujra input match

* supply and bias
vdd vdd 0 {vdd}
xbias ibias_lna ibias_balun ibias_i ibias_q ibias_logen vdd 0 bias

* TIA and logen bias diodes
xdi ibias_i ibias_i 0 0 sg13_lv_nmos w=5u l=1u ng=1
xdq ibias_q ibias_q 0 0 sg13_lv_nmos w=5u l=1u ng=1
xdl ibias_logen ibias_logen 0 0 sg13_lv_nmos w=5u l=1u ng=1

* antenna, bond wire with Q of 20 at 3 GHz, pad
vsrc src 0 dc 0 ac 1
rsrc src ant 50
lbond ant bond 0.5n
rbond bond rf_in 0.471
cpad rf_in 0 60f

* LNA, balun and mixer stand-in
xlna rf_in out vdd 0 ibias_lna lna
xbalun out outp outn vdd 0 ibias_balun balun
rmixp outp vmix 60
rmixn outn vmix 60
vmix vmix 0 0.4

* loopback coupler on rf_in with every step off
xloopback 0 0 0 0 0 rf_in vdd 0 loopback

.control
ac lin 141 1.75e9 3.5e9

* reflection at the antenna port from the source divider
let gamma = 2 * v(ant) / v(src) - 1
let s11 = db(gamma)
let worst = vecmax(s11)
let best = vecmin(s11)
echo "S11 spans $&best to $&worst dB over the band"
echo "s11_db = $&worst"
.endc

.end
