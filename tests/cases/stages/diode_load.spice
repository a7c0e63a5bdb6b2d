* diode load biased by a current, with a reverse-biased junction as its capacitor
* intoc: --input iin --output out
iin 0 out dc 50u ac 1
df out 0 dforward area=2 m=2
vneg neg 0 -3
dj neg out djunction m=2
.model dforward d is=1e-14 n=1.2 rs=80 tt=5n
.model djunction d is=1e-15 cjo=5p vj=0.8 m=0.5
