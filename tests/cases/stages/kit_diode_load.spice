* kit diode load biased by a current, with a reverse-biased kit junction as its capacitor
* intoc: --input iin --output out
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
iin 0 out dc 10u ac 1
xdf out 0 sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
vneg neg 0 -1.2
xdj neg out sky130_fd_pr__diode_pw2nd_05v5 area=400 perim=80
