* a node whose every current flows in, so its operating point has no solution
* intoc-error: --input i1 --output a: the operating point did not converge: ngspice: Error: Transient op failed, timestep too small (trouble with node a)
.model nlevel1 nmos level=1 vto=0.5 kp=100u lambda=0
* m1 feeds a from k + v(a) with its gate at 3 v(a), and the off m2 is its only DC path
vk k 0 5
i1 0 a 1u
e1 g 0 a 0 3
e2 d k a 0 1
m1 d g a a nlevel1 w=10u l=1u
m2 a 0 0 0 nlevel1 w=1u l=1u
