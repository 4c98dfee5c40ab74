* flat extraction in Magic's form: two tail fingers, one of them turned, and a resistor in three stripes
.subckt part A B G VSS
X0 A G VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.2u pre_layout=0
X1 VSS G A VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.2u pre_layout=0
X2 A n1 VSS rppd l=19u w=0.5u b=0
X3 n2 n1 VSS rppd l=19u w=0.5u b=0
X4 n2 B VSS rppd l=19u w=0.5u b=0
X5 A B cap_cmim l=1.6u w=1.6u
C0 n1 VSS 2f
C1 VSS n1 1f
C2 A B 0.5f
C3 n2 A 4f
.ends
