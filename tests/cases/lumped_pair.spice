* lumped_pair: a known-answer network for tune.lumped (tests/test_tune.py solves it by hand): two coupled
* inductors, each with a series resistor to VSS, and a capacitor at port A; ports A and B, ground VSS.
.subckt lumped_pair A B VSS l1=100p l2=50p k=0.5
.param r1=2 r2=1
L1 A a1 {l1}
R1 a1 VSS {r1}
L2 B b1 {l2}
R2 b1 VSS {r2}
K12 L1 L2 {k}
C1 A VSS 10f
.ends lumped_pair
