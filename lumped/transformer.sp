* COUPLING AND PRIMARY Q
* Held at the specification's values. They are global so that a run can set the drawn
* transformer's own (signoff sim ... --at k=... --at q1=...).
.param k=-0.7
.param q1=10

* DRAWN VALUES
* Included outside the subcircuit, so that a run can set Palace's L1 and L2 in place of PyPEEC's
* (--at l1=... --at l2=...). A .param inside the subcircuit would hide the run's global one.
.include transformer_drawn.sp

.subckt transformer d1 d2 s1 s2

* WINDINGS
* layout/transformer.py draws the primary (drain coil) as three 10 um turns of TopMetal2, 164 um
* outside, and the secondary (source coil) as one 12 um TopMetal1 turn under the gap between the
* primary's two inner turns. Its values come from the field solves in transformer_drawn.sp.
* n = sqrt(l1 / l2) = 2.6. The source coil returns through vss_stage's 0.5 nH bond, which is not
* coupled, so Cex is set with the bond in place rather than by n = |k| (Cgs + Cex) / Cgd.
* theta = w l2 (1 - k^2) gm = 1.53e10 * 0.26n * 0.51 * 20 mS = 0.04, well under the 0.2 that limits
* the depth of cancellation.
* Each dot is on the inductor's first node, so d1 (drain) and s1 (source) carry the dots and k < 0
* is the neutralising sign. Reversing either port order with the same k gives the unstable sign.
.param fq=2.44g
.param r1={2*3.14159265*fq*l1/q1}
.param r2={2*3.14159265*fq*l2/q2}

l1 d1 n1 {l1}
r1 n1 d2 {r1}
l2 s1 n2 {l2}
r2 n2 s2 {r2}
kc l1 l2 {k}

* PARASITIC CAPACITANCES
* C1 and C2 to the substrate and Cm between the windings, placed as in Fig. 1 of "Monolithic
* Transformers for High Frequency Bulk CMOS Circuits", whose Eq. (1) gives the self-resonance
* (python3 -m spirx.transformer).
c1 d1 s2 {c1}
c2 s1 s2 {c2}
cm d1 s1 {cm}
.ends
