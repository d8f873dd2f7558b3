* Two sensor cells with known wiring capacitance, in the style of Magic's extraction
.subckt sensor_column bl blb wl0 wl1 rst hdr_n dis vdd_s vdd vss
X0 x0_q x0_qb vss vss sg13_lv_nmos w=6u l=0.5u
C0 x0_q x0_qb 0.4f
C1 x0_q blb 0.1f
C2 x0_qb bl 0.1f
C3 x0_q vss 1.2f
C4 x0_qb vss 1.0f
C5 wl0 x0_q 0.13f
C6 x1_q x1_qb 0.4f
C7 x1_q blb 100a
C8 x1_qb bl 0.1f
C9 x1_qb vdd_s 0.5f
C10 x1_q x0_qb 0.01f
C11 x0_qb rst 0.02f
C12 x0_qb wl0 0.03f
.ends
