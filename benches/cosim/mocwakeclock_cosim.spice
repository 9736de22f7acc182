* mocwakeclock top with the sequencer in co-simulation
.subckt mocwakeclock_cosim VDDA VDDD VSS VR VR1 VR2 PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK READY
XANA VDDA VDDD VSS VR VR1 VR2 PRE_A PRE_B DIS_AN DIS_BN SEL PDA T5 T4 T3 T2 T1 T0 CMP
+ SEL_S DIS_AS wakeclock

* sequencer input loads, one kit inverter on each sensed line
XLCMP CMP_N CMP VDDD VSS sg13g2_inv_1
XLSS SEL_S_N SEL_S VDDD VSS sg13g2_inv_1
XLDA DIS_AS_N DIS_AS VDDD VSS sg13g2_inv_1

* bridges and the sequencer
* The models seq_in, seq_logic and seq_out come from the deck, which sets the
* thresholds, edges and the logic's delay for its corner.
AIN [CMP_N PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEL_S_N DIS_AS_N]
+ [d_cmp_n d_pd d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_sel_s_n d_dis_as_n] seq_in
ASEQ [d_cmp_n d_pd d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_sel_s_n d_dis_as_n]
+ [d_pre_a d_pre_b d_dis_an d_dis_bn d_sel d_pda d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_clk d_ready] seq_logic
AOUT [d_pre_a d_pre_b d_dis_an d_dis_bn d_sel d_pda d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_clk d_ready]
+ [PRE_AD PRE_BD DIS_AND DIS_BND SELD PDAD T5D T4D T3D T2D T1D T0D CLKD READYD] seq_out

* output stages, one kit buffer a line
XOPA PRE_A PRE_AD VDDD VSS sg13g2_buf_1
XOPB PRE_B PRE_BD VDDD VSS sg13g2_buf_1
XODA DIS_AN DIS_AND VDDD VSS sg13g2_buf_1
XODB DIS_BN DIS_BND VDDD VSS sg13g2_buf_1
XOSL SEL SELD VDDD VSS sg13g2_buf_1
XOPD PDA PDAD VDDD VSS sg13g2_buf_1
XOT5 T5 T5D VDDD VSS sg13g2_buf_1
XOT4 T4 T4D VDDD VSS sg13g2_buf_1
XOT3 T3 T3D VDDD VSS sg13g2_buf_1
XOT2 T2 T2D VDDD VSS sg13g2_buf_1
XOT1 T1 T1D VDDD VSS sg13g2_buf_1
XOT0 T0 T0D VDDD VSS sg13g2_buf_1
XOCK CLK CLKD VDDD VSS sg13g2_buf_1
XORD READY READYD VDDD VSS sg13g2_buf_1

* the other gate inputs of the gate netlist on each line
* Three more clock pins on CMP, five more inputs on SEL_S and two on DIS_AS,
* at about 2.8 fF each (the kit's typical Liberty). The comparator's weak
* output stage is slowed by its load, and with it the period.
CPCMP CMP VSS 8.3f
CPSS SEL_S VSS 15.2f
CPSDA DIS_AS VSS 5.4f

* wire estimates, logic to shifters, as in mocwakeclock
CWCMP CMP VSS 10f
CWSS SEL_S VSS 10f
CWSDA DIS_AS VSS 10f
.ends
