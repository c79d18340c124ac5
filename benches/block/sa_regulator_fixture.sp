* sa_regulator with ideal neighbours, included by the sa_regulator decks

.include ../../build/netlist/sa_regulator.spice

* supply, and the bias block's outputs from their own supply node
Vdd vdd 0 {vsup}
Vbias vbias 0 {vsup}
Vref sa_ref 0 {vsup-0.28}
Iibp cell_ibp 0 1u
Iibn vbias cell_ibn 1u

Xreg vdd 0 sa sense sa_ref sb cell_ibp cell_ibn 0 0 sa_regulator

* well and source capacitance of the gain core on sa
Cwell sa 0 3p
