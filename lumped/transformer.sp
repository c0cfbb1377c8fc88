.subckt transformer d1 d2 s1 s2

* WINDINGS
* Not drawn yet. The primary (drain coil) is meant for TopMetal2 over a secondary (source coil) on
* TopMetal1, and the capacitances below were estimated for such a pair of about 1.5 nH and 0.45 nH.
* n = sqrt(l1 / l2) = 2.6. The source coil returns through vss_stage's 0.5 nH bond, which is not
* coupled, so Cex is set with the bond in place rather than by n = |k| (Cgs + Cex) / Cgd.
* theta = w l2 (1 - k^2) gm = 1.53e10 * 0.26n * 0.51 * 20 mS = 0.04, well under the 0.2 that limits
* the depth of cancellation. l2 was lowered from 0.45 nH and l1 raised from 1.5 nH in the retune for
* the S12 drop on the extraction; l1 stops at 1.77 nH to keep the self-resonance above 10 GHz.
* Each dot is on the inductor's first node, so d1 (drain) and s1 (source) carry the dots and k < 0
* is the neutralising sign. Reversing either port order with the same k gives the unstable sign.
.param l1=1.77n
.param l2=0.26n
.param k=-0.7
.param q1=10
.param q2=7
.param fq=2.44g
.param r1={2*3.14159265*fq*l1/q1}
.param r2={2*3.14159265*fq*l2/q2}

* PARASITIC CAPACITANCES
* Oxide of er 4.1 throughout (the 40 nm nitride and the trench fill are ignored). The kit's
* stack puts the bottom of TopMetal1 6.83 um and of TopMetal2 11.63 um above the substrate,
* with 2.8 um between TopMetal1 and TopMetal2. e0 er = 36.3 aF/um.
* c1: the primary's 13 um ring of 348 um mean length at 11.63 um gives 14 fF of plate and
* 30 fF of edge fringe (Sakurai-Tamaru, 2.39 e0 er per um for both edges).
* c2: the secondary at 6.83 um, 2 um wide and 2 um thick, gives 2.42 e0 er per um, or 44 fF over
* 500 um, less the upper fringe that the primary shields.
* cm: the secondary under the primary's turns is a line 2.8 um below a near plane, 3.35 e0 er per
* um, 61 fF over 500 um, less the gaps between primary turns.
* Self-resonance with k = -0.7 is 10.4 GHz (python3 -m spirx.transformer), above the 10 GHz floor.
.param c1=45f
.param c2=37f
.param cm=51f

l1 d1 n1 {l1}
r1 n1 d2 {r1}
l2 s1 n2 {l2}
r2 n2 s2 {r2}
kc l1 l2 {k}

c1 d1 s2 {c1}
c2 s1 s2 {c2}
cm d1 s1 {cm}
.ends
