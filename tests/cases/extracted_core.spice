* extracted_core.spice      a cut-down extracted core for the capacitance reader
.subckt other OIP VSS
C1 OIP VSS 100f
.ends

.subckt doubler_core VSS IP IN QP QN VG OIP OIN OQP OQN
X0 OIP gate_ip sig_ip VSS sg13_lv_nmos w=6u l=0.25u
C0 OIP VSS 10.0f
C1 OIN VSS 10.3f
C2 OQP VSS 9.9f
C3 OQN VSS 0.01p
C4 OIP OQP 0.5f
C5 gate_ip VSS 30f
C6 gate_in VSS 30.1f
C7 gate_qp VSS 29.8f
C8 gate_qn VSS 30f
C9 sig_ip VSS 4e-14
C10 sig_in VSS 40.05f
C11 sig_qp VSS 40f
C12 sig_qn VSS 40f
.ends
