* strongarm comparator with nand sr latch

.subckt comparator inp inn clk q qb vdd vss

* local clock, evaluation starts on clkb falling
xclockn clkb clk vss vss sg13_lv_nmos w=1u l=0.13u
xclockp clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u

* pmos tail and input pair, because an nmos pair at 0.5 V common mode is in deep weak inversion at slow_cold
xtail tail clkb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
* widest pair that still gains speed, about 4 fF of kickback per side
xinp sn inp tail vdd sg13_lv_pmos w=12u l=0.13u ng=4
xinn sp inn tail vdd sg13_lv_pmos w=12u l=0.13u ng=4

* regenerative pairs, outp rises when inp > inn
xlatp outp outn sp vdd sg13_lv_pmos w=1u l=0.13u
xlatn outn outp sn vdd sg13_lv_pmos w=1u l=0.13u
xpullp outp outn vss vss sg13_lv_nmos w=0.5u l=0.13u
xpulln outn outp vss vss sg13_lv_nmos w=0.5u l=0.13u

* reset to vss while clk is low, small to keep the output nodes light
xresp outp clkb vss vss sg13_lv_nmos w=0.2u l=0.13u
xresn outn clkb vss vss sg13_lv_nmos w=0.2u l=0.13u
xressp sp clkb vss vss sg13_lv_nmos w=0.2u l=0.13u
xressn sn clkb vss vss sg13_lv_nmos w=0.2u l=0.13u

* output inverters, so the sr latch state never loads outp and outn unequally
xbufpn setb outp vss vss sg13_lv_nmos w=0.3u l=0.13u
xbufpp setb outp vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xbufnn resetb outn vss vss sg13_lv_nmos w=0.3u l=0.13u
xbufnp resetb outn vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* sr latch, holds q while clk is low, sized to drive the retiming flip-flop
xsetp1 q setb vdd vdd sg13_lv_pmos w=1u l=0.13u
xsetp2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u
xsetn1 q setb setmid vss sg13_lv_nmos w=1u l=0.13u
xsetn2 setmid qb vss vss sg13_lv_nmos w=1u l=0.13u
xrstp1 qb resetb vdd vdd sg13_lv_pmos w=1u l=0.13u
xrstp2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
xrstn1 qb resetb rstmid vss sg13_lv_nmos w=1u l=0.13u
xrstn2 rstmid q vss vss sg13_lv_nmos w=1u l=0.13u

* wire estimate
cclkb clkb vss 2f
ctail tail vss 2f
csp sp vss 2f
csn sn vss 2f
coutp outp vss 3f
coutn outn vss 3f
csetb setb vss 1f
cresetb resetb vss 1f
cq q vss 3f
cqb qb vss 3f

.ends comparator
