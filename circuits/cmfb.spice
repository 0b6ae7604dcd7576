.subckt cusp_cmfb outp outn vocm vcmfb vbn vdd vss
* output sensing, bypassed so the sense node does not add a pole
xrs1 outp scm vss rhigh w=0.5u l=175u
xrs2 outn scm vss rhigh w=0.5u l=175u
xcs1 outp scm cap_cmim w=11.5u l=11.5u
xcs2 outn scm cap_cmim w=11.5u l=11.5u
* error pair, long channel as the input pair
xme1 vcmfb scm etail vss sg13_lv_nmos w=10u l=1u ng=2
xme2 dref vocm etail vss sg13_lv_nmos w=10u l=1u ng=2
xme5 etail vbn vss vss sg13_lv_nmos w=16u l=4u ng=4
* diode loads; the sense side sets the load gates at 0.4x
xmd1 vcmfb vcmfb vdd vdd sg13_lv_pmos w=10u l=2u ng=5
xmd2 dref dref vdd vdd sg13_lv_pmos w=10u l=2u ng=5
* wire loads
xw1 vcmfb vss cparasitic c=10f
xw2 scm vss cparasitic c=10f
.ends cusp_cmfb
