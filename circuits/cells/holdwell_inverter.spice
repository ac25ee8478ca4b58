* -----------------------------------------------------------------------------
* holdwell_inverter.spice    Thick-oxide static inverter
* -----------------------------------------------------------------------------

.subckt holdwell_inverter a y vdd vss wn=1u wp=2u lengthn=0.45u lengthp=0.4u ng=1
xn y a vss vss sg13_hv_nmos w={wn} l={lengthn} ng={ng}   $ default PMOS twice the NMOS
xp y a vdd vdd sg13_hv_pmos w={wp} l={lengthp} ng={ng}   $ for about equal edges
.ends holdwell_inverter
