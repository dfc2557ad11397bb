* a finger that lost its bulk
.subckt bad A B
X0 A B B sg13_lv_nmos w=1u l=0.13u
.ends bad
