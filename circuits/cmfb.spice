.subckt cusp_cmfb outp outn vocm vcmfb vbn vdd vss
* output sensing, bypassed so the sense node adds no pole
xrs1 outp scm vss rhigh w=0.5u l=350u
xrs2 outn scm vss rhigh w=0.5u l=350u
xcs1 outp scm cap_cmim w=11.5u l=11.5u
xcs2 outn scm cap_cmim w=11.5u l=11.5u

* error pair, 10 uA each, long channel as the input pair
xme1 vcmfb scm etail vss sg13_lv_nmos w=40u l=4u ng=8
xme2 dref vocm etail vss sg13_lv_nmos w=40u l=4u ng=8
xme5 etail vbn vss vss sg13_lv_nmos w=32u l=8u ng=8

* diode loads; the sense side sets the vcmfb loads at 0.7x
xmd1 vcmfb vcmfb vdd vdd sg13_lv_pmos w=96u l=1u ng=20
xmd2 dref dref vdd vdd sg13_lv_pmos w=96u l=1u ng=20
.ends cusp_cmfb
