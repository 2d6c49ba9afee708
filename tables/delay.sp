* inverter and nand2 delay against load, corner @CORNER@

.lib cornerMOSlv.lib @MOSLIB@
.lib cornerCAP.lib @CAPLIB@
.param vdd=@VDD@
.temp @TEMP@
.option method=gear reltol=1e-3

.subckt inv a y vdd vss wn=1u wp=2u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

* input a is the top of the nmos stack, next to the output
.subckt nand2 a b y vdd vss wn=2u wp=2u
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

vdd vdd 0 {vdd}
vstep step 0 pulse(0 {vdd} 1n 100p 100p 12n 30n)

@CELLS@

.control
set num_threads=1
tran 2p 26n
@MEASURES@
.endc
.end
