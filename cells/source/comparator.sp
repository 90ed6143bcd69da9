* ----------------------------------------------------------------------------
* comparator    StrongARM latch with 7-bit offset trim and SR latch
* ----------------------------------------------------------------------------
.subckt comparator vdd vss clk in_p in_n trim0 trim1 trim2 trim3 trim4 trim5 trim6 decision
*.PININFO vdd:B vss:B clk:I in_p:I in_n:I trim0:I trim1:I trim2:I trim3:I trim4:I trim5:I trim6:I decision:O

* input pair
Ntail          tail         clk       vss       vss nmos_lvt  l=20n nfin=10      ; triode when on, the pair sets the current
Nin_p          int_p        in_p      tail      vss nmos_slvt l=20n nfin=10      ; 7.9 mV sigma; kicks 2.3 mV common, 0.1 mV apart
Nin_n          int_n        in_n      tail      vss nmos_slvt l=20n nfin=10      ; matches Nin_p

* cross-coupled latch
Nlat_p         out_p        out_n     int_p     vss nmos_lvt  l=20n nfin=4       ; light on int, under half the pair
Nlat_n         out_n        out_p     int_n     vss nmos_lvt  l=20n nfin=4       ; matches Nlat_p
Nload_p        out_p        out_n     vdd       vdd pmos_lvt  l=20n nfin=4       ; same strength as Nlat_p
Nload_n        out_n        out_p     vdd       vdd pmos_lvt  l=20n nfin=4       ; matches Nload_p

* precharge
Npre_out_p     out_p        clk       vdd       vdd pmos_lvt  l=20n nfin=2       ; light nodes, recharged well within a phase
Npre_out_n     out_n        clk       vdd       vdd pmos_lvt  l=20n nfin=2       ; matches Npre_out_p
Npre_int_p     int_p        clk       vdd       vdd pmos_lvt  l=20n nfin=4       ; recharges int_p and its trim capacitors
Npre_int_n     int_n        clk       vdd       vdd pmos_lvt  l=20n nfin=4       ; matches Npre_int_p

* The threshold follows the log of the capacitance ratio, so a lighter fixed
* load steepens the steps at both ends of the code range.
* integration load
Cint_p         int_p        vss       {21f*cap_scale}                            ; about 45 trim steps, 1.4 mV average LSB at tt
Cint_n         int_n        vss       {21f*cap_scale}                            ; matches Cint_p

* trim complements
Ninv0_p        trim0_b      trim0     vdd       vdd pmos_lvt  l=20n nfin=1       ; static
Ninv0_n        trim0_b      trim0     vss       vss nmos_lvt  l=20n nfin=1       ; static
Ninv1_p        trim1_b      trim1     vdd       vdd pmos_lvt  l=20n nfin=1       ; static
Ninv1_n        trim1_b      trim1     vss       vss nmos_lvt  l=20n nfin=1       ; static
Ninv2_p        trim2_b      trim2     vdd       vdd pmos_lvt  l=20n nfin=1       ; static
Ninv2_n        trim2_b      trim2     vss       vss nmos_lvt  l=20n nfin=1       ; static
Ninv3_p        trim3_b      trim3     vdd       vdd pmos_lvt  l=20n nfin=1       ; static
Ninv3_n        trim3_b      trim3     vss       vss nmos_lvt  l=20n nfin=1       ; static
Ninv4_p        trim4_b      trim4     vdd       vdd pmos_lvt  l=20n nfin=1       ; static
Ninv4_n        trim4_b      trim4     vss       vss nmos_lvt  l=20n nfin=1       ; static
Ninv5_p        trim5_b      trim5     vdd       vdd pmos_lvt  l=20n nfin=1       ; static
Ninv5_n        trim5_b      trim5     vss       vss nmos_lvt  l=20n nfin=1       ; static
Ninv6_p        trim6_b      trim6     vdd       vdd pmos_lvt  l=20n nfin=1       ; static
Ninv6_n        trim6_b      trim6     vss       vss nmos_lvt  l=20n nfin=1       ; static

* Every trim net carries a wire load, so bit k above 0 is 2^(k-1) identical
* cells of one switch fin and one net each. Wire and switch loads then scale
* with the bit weight and every carry moves one capacitor step, so the code
* stays monotonic at any wire load. PMOS switches pass vdd in precharge.
* trim on int_n, code bits
Nsw_n0         cap_n0       trim0_b   int_n     vdd pmos_lvt  l=20n nfin=1       ; bit 0, its wire and switch make up the rest of a step
Ctrim_n0       cap_n0       vss       {0.12f*cap_scale}
Nsw_n1         cap_n1       trim1_b   int_n     vdd pmos_lvt  l=20n nfin=1       ; bit 1, 1 cell of 0.5f
Ctrim_n1       cap_n1       vss       {0.5f*cap_scale}
Nsw_n2_0       cap_n2_0     trim2_b   int_n     vdd pmos_lvt  l=20n nfin=1       ; bit 2, 2 cells of 0.5f
Ctrim_n2_0     cap_n2_0     vss       {0.5f*cap_scale}
Nsw_n2_1       cap_n2_1     trim2_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n2_1     cap_n2_1     vss       {0.5f*cap_scale}
Nsw_n3_0       cap_n3_0     trim3_b   int_n     vdd pmos_lvt  l=20n nfin=1       ; bit 3, 4 cells of 0.5f
Ctrim_n3_0     cap_n3_0     vss       {0.5f*cap_scale}
Nsw_n3_1       cap_n3_1     trim3_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n3_1     cap_n3_1     vss       {0.5f*cap_scale}
Nsw_n3_2       cap_n3_2     trim3_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n3_2     cap_n3_2     vss       {0.5f*cap_scale}
Nsw_n3_3       cap_n3_3     trim3_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n3_3     cap_n3_3     vss       {0.5f*cap_scale}
Nsw_n4_0       cap_n4_0     trim4_b   int_n     vdd pmos_lvt  l=20n nfin=1       ; bit 4, 8 cells of 0.5f
Ctrim_n4_0     cap_n4_0     vss       {0.5f*cap_scale}
Nsw_n4_1       cap_n4_1     trim4_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n4_1     cap_n4_1     vss       {0.5f*cap_scale}
Nsw_n4_2       cap_n4_2     trim4_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n4_2     cap_n4_2     vss       {0.5f*cap_scale}
Nsw_n4_3       cap_n4_3     trim4_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n4_3     cap_n4_3     vss       {0.5f*cap_scale}
Nsw_n4_4       cap_n4_4     trim4_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n4_4     cap_n4_4     vss       {0.5f*cap_scale}
Nsw_n4_5       cap_n4_5     trim4_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n4_5     cap_n4_5     vss       {0.5f*cap_scale}
Nsw_n4_6       cap_n4_6     trim4_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n4_6     cap_n4_6     vss       {0.5f*cap_scale}
Nsw_n4_7       cap_n4_7     trim4_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n4_7     cap_n4_7     vss       {0.5f*cap_scale}
Nsw_n5_0       cap_n5_0     trim5_b   int_n     vdd pmos_lvt  l=20n nfin=1       ; bit 5, 16 cells of 0.5f
Ctrim_n5_0     cap_n5_0     vss       {0.5f*cap_scale}
Nsw_n5_1       cap_n5_1     trim5_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n5_1     cap_n5_1     vss       {0.5f*cap_scale}
Nsw_n5_2       cap_n5_2     trim5_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n5_2     cap_n5_2     vss       {0.5f*cap_scale}
Nsw_n5_3       cap_n5_3     trim5_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n5_3     cap_n5_3     vss       {0.5f*cap_scale}
Nsw_n5_4       cap_n5_4     trim5_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n5_4     cap_n5_4     vss       {0.5f*cap_scale}
Nsw_n5_5       cap_n5_5     trim5_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n5_5     cap_n5_5     vss       {0.5f*cap_scale}
Nsw_n5_6       cap_n5_6     trim5_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n5_6     cap_n5_6     vss       {0.5f*cap_scale}
Nsw_n5_7       cap_n5_7     trim5_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n5_7     cap_n5_7     vss       {0.5f*cap_scale}
Nsw_n5_8       cap_n5_8     trim5_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n5_8     cap_n5_8     vss       {0.5f*cap_scale}
Nsw_n5_9       cap_n5_9     trim5_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n5_9     cap_n5_9     vss       {0.5f*cap_scale}
Nsw_n5_10      cap_n5_10    trim5_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n5_10    cap_n5_10    vss       {0.5f*cap_scale}
Nsw_n5_11      cap_n5_11    trim5_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n5_11    cap_n5_11    vss       {0.5f*cap_scale}
Nsw_n5_12      cap_n5_12    trim5_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n5_12    cap_n5_12    vss       {0.5f*cap_scale}
Nsw_n5_13      cap_n5_13    trim5_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n5_13    cap_n5_13    vss       {0.5f*cap_scale}
Nsw_n5_14      cap_n5_14    trim5_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n5_14    cap_n5_14    vss       {0.5f*cap_scale}
Nsw_n5_15      cap_n5_15    trim5_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n5_15    cap_n5_15    vss       {0.5f*cap_scale}
Nsw_n6_0       cap_n6_0     trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1       ; bit 6, 32 cells of 0.5f
Ctrim_n6_0     cap_n6_0     vss       {0.5f*cap_scale}
Nsw_n6_1       cap_n6_1     trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_1     cap_n6_1     vss       {0.5f*cap_scale}
Nsw_n6_2       cap_n6_2     trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_2     cap_n6_2     vss       {0.5f*cap_scale}
Nsw_n6_3       cap_n6_3     trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_3     cap_n6_3     vss       {0.5f*cap_scale}
Nsw_n6_4       cap_n6_4     trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_4     cap_n6_4     vss       {0.5f*cap_scale}
Nsw_n6_5       cap_n6_5     trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_5     cap_n6_5     vss       {0.5f*cap_scale}
Nsw_n6_6       cap_n6_6     trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_6     cap_n6_6     vss       {0.5f*cap_scale}
Nsw_n6_7       cap_n6_7     trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_7     cap_n6_7     vss       {0.5f*cap_scale}
Nsw_n6_8       cap_n6_8     trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_8     cap_n6_8     vss       {0.5f*cap_scale}
Nsw_n6_9       cap_n6_9     trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_9     cap_n6_9     vss       {0.5f*cap_scale}
Nsw_n6_10      cap_n6_10    trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_10    cap_n6_10    vss       {0.5f*cap_scale}
Nsw_n6_11      cap_n6_11    trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_11    cap_n6_11    vss       {0.5f*cap_scale}
Nsw_n6_12      cap_n6_12    trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_12    cap_n6_12    vss       {0.5f*cap_scale}
Nsw_n6_13      cap_n6_13    trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_13    cap_n6_13    vss       {0.5f*cap_scale}
Nsw_n6_14      cap_n6_14    trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_14    cap_n6_14    vss       {0.5f*cap_scale}
Nsw_n6_15      cap_n6_15    trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_15    cap_n6_15    vss       {0.5f*cap_scale}
Nsw_n6_16      cap_n6_16    trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_16    cap_n6_16    vss       {0.5f*cap_scale}
Nsw_n6_17      cap_n6_17    trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_17    cap_n6_17    vss       {0.5f*cap_scale}
Nsw_n6_18      cap_n6_18    trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_18    cap_n6_18    vss       {0.5f*cap_scale}
Nsw_n6_19      cap_n6_19    trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_19    cap_n6_19    vss       {0.5f*cap_scale}
Nsw_n6_20      cap_n6_20    trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_20    cap_n6_20    vss       {0.5f*cap_scale}
Nsw_n6_21      cap_n6_21    trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_21    cap_n6_21    vss       {0.5f*cap_scale}
Nsw_n6_22      cap_n6_22    trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_22    cap_n6_22    vss       {0.5f*cap_scale}
Nsw_n6_23      cap_n6_23    trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_23    cap_n6_23    vss       {0.5f*cap_scale}
Nsw_n6_24      cap_n6_24    trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_24    cap_n6_24    vss       {0.5f*cap_scale}
Nsw_n6_25      cap_n6_25    trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_25    cap_n6_25    vss       {0.5f*cap_scale}
Nsw_n6_26      cap_n6_26    trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_26    cap_n6_26    vss       {0.5f*cap_scale}
Nsw_n6_27      cap_n6_27    trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_27    cap_n6_27    vss       {0.5f*cap_scale}
Nsw_n6_28      cap_n6_28    trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_28    cap_n6_28    vss       {0.5f*cap_scale}
Nsw_n6_29      cap_n6_29    trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_29    cap_n6_29    vss       {0.5f*cap_scale}
Nsw_n6_30      cap_n6_30    trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_30    cap_n6_30    vss       {0.5f*cap_scale}
Nsw_n6_31      cap_n6_31    trim6_b   int_n     vdd pmos_lvt  l=20n nfin=1
Ctrim_n6_31    cap_n6_31    vss       {0.5f*cap_scale}
Nsw_n_dummy    cap_n_dummy  vdd       int_n     vdd pmos_lvt  l=20n nfin=1       ; off, mirrors Nsw_p_fixed
Ctrim_n_dummy  cap_n_dummy  vss       {0.12f*cap_scale}

* trim on int_p, complements
Nsw_p0         cap_p0       trim0     int_p     vdd pmos_lvt  l=20n nfin=1       ; matches bit 0 on int_n
Ctrim_p0       cap_p0       vss       {0.12f*cap_scale}
Nsw_p1         cap_p1       trim1     int_p     vdd pmos_lvt  l=20n nfin=1       ; matches bit 1 on int_n
Ctrim_p1       cap_p1       vss       {0.5f*cap_scale}
Nsw_p2_0       cap_p2_0     trim2     int_p     vdd pmos_lvt  l=20n nfin=1       ; matches bit 2 on int_n
Ctrim_p2_0     cap_p2_0     vss       {0.5f*cap_scale}
Nsw_p2_1       cap_p2_1     trim2     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p2_1     cap_p2_1     vss       {0.5f*cap_scale}
Nsw_p3_0       cap_p3_0     trim3     int_p     vdd pmos_lvt  l=20n nfin=1       ; matches bit 3 on int_n
Ctrim_p3_0     cap_p3_0     vss       {0.5f*cap_scale}
Nsw_p3_1       cap_p3_1     trim3     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p3_1     cap_p3_1     vss       {0.5f*cap_scale}
Nsw_p3_2       cap_p3_2     trim3     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p3_2     cap_p3_2     vss       {0.5f*cap_scale}
Nsw_p3_3       cap_p3_3     trim3     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p3_3     cap_p3_3     vss       {0.5f*cap_scale}
Nsw_p4_0       cap_p4_0     trim4     int_p     vdd pmos_lvt  l=20n nfin=1       ; matches bit 4 on int_n
Ctrim_p4_0     cap_p4_0     vss       {0.5f*cap_scale}
Nsw_p4_1       cap_p4_1     trim4     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p4_1     cap_p4_1     vss       {0.5f*cap_scale}
Nsw_p4_2       cap_p4_2     trim4     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p4_2     cap_p4_2     vss       {0.5f*cap_scale}
Nsw_p4_3       cap_p4_3     trim4     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p4_3     cap_p4_3     vss       {0.5f*cap_scale}
Nsw_p4_4       cap_p4_4     trim4     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p4_4     cap_p4_4     vss       {0.5f*cap_scale}
Nsw_p4_5       cap_p4_5     trim4     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p4_5     cap_p4_5     vss       {0.5f*cap_scale}
Nsw_p4_6       cap_p4_6     trim4     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p4_6     cap_p4_6     vss       {0.5f*cap_scale}
Nsw_p4_7       cap_p4_7     trim4     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p4_7     cap_p4_7     vss       {0.5f*cap_scale}
Nsw_p5_0       cap_p5_0     trim5     int_p     vdd pmos_lvt  l=20n nfin=1       ; matches bit 5 on int_n
Ctrim_p5_0     cap_p5_0     vss       {0.5f*cap_scale}
Nsw_p5_1       cap_p5_1     trim5     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p5_1     cap_p5_1     vss       {0.5f*cap_scale}
Nsw_p5_2       cap_p5_2     trim5     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p5_2     cap_p5_2     vss       {0.5f*cap_scale}
Nsw_p5_3       cap_p5_3     trim5     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p5_3     cap_p5_3     vss       {0.5f*cap_scale}
Nsw_p5_4       cap_p5_4     trim5     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p5_4     cap_p5_4     vss       {0.5f*cap_scale}
Nsw_p5_5       cap_p5_5     trim5     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p5_5     cap_p5_5     vss       {0.5f*cap_scale}
Nsw_p5_6       cap_p5_6     trim5     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p5_6     cap_p5_6     vss       {0.5f*cap_scale}
Nsw_p5_7       cap_p5_7     trim5     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p5_7     cap_p5_7     vss       {0.5f*cap_scale}
Nsw_p5_8       cap_p5_8     trim5     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p5_8     cap_p5_8     vss       {0.5f*cap_scale}
Nsw_p5_9       cap_p5_9     trim5     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p5_9     cap_p5_9     vss       {0.5f*cap_scale}
Nsw_p5_10      cap_p5_10    trim5     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p5_10    cap_p5_10    vss       {0.5f*cap_scale}
Nsw_p5_11      cap_p5_11    trim5     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p5_11    cap_p5_11    vss       {0.5f*cap_scale}
Nsw_p5_12      cap_p5_12    trim5     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p5_12    cap_p5_12    vss       {0.5f*cap_scale}
Nsw_p5_13      cap_p5_13    trim5     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p5_13    cap_p5_13    vss       {0.5f*cap_scale}
Nsw_p5_14      cap_p5_14    trim5     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p5_14    cap_p5_14    vss       {0.5f*cap_scale}
Nsw_p5_15      cap_p5_15    trim5     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p5_15    cap_p5_15    vss       {0.5f*cap_scale}
Nsw_p6_0       cap_p6_0     trim6     int_p     vdd pmos_lvt  l=20n nfin=1       ; matches bit 6 on int_n
Ctrim_p6_0     cap_p6_0     vss       {0.5f*cap_scale}
Nsw_p6_1       cap_p6_1     trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_1     cap_p6_1     vss       {0.5f*cap_scale}
Nsw_p6_2       cap_p6_2     trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_2     cap_p6_2     vss       {0.5f*cap_scale}
Nsw_p6_3       cap_p6_3     trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_3     cap_p6_3     vss       {0.5f*cap_scale}
Nsw_p6_4       cap_p6_4     trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_4     cap_p6_4     vss       {0.5f*cap_scale}
Nsw_p6_5       cap_p6_5     trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_5     cap_p6_5     vss       {0.5f*cap_scale}
Nsw_p6_6       cap_p6_6     trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_6     cap_p6_6     vss       {0.5f*cap_scale}
Nsw_p6_7       cap_p6_7     trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_7     cap_p6_7     vss       {0.5f*cap_scale}
Nsw_p6_8       cap_p6_8     trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_8     cap_p6_8     vss       {0.5f*cap_scale}
Nsw_p6_9       cap_p6_9     trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_9     cap_p6_9     vss       {0.5f*cap_scale}
Nsw_p6_10      cap_p6_10    trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_10    cap_p6_10    vss       {0.5f*cap_scale}
Nsw_p6_11      cap_p6_11    trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_11    cap_p6_11    vss       {0.5f*cap_scale}
Nsw_p6_12      cap_p6_12    trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_12    cap_p6_12    vss       {0.5f*cap_scale}
Nsw_p6_13      cap_p6_13    trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_13    cap_p6_13    vss       {0.5f*cap_scale}
Nsw_p6_14      cap_p6_14    trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_14    cap_p6_14    vss       {0.5f*cap_scale}
Nsw_p6_15      cap_p6_15    trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_15    cap_p6_15    vss       {0.5f*cap_scale}
Nsw_p6_16      cap_p6_16    trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_16    cap_p6_16    vss       {0.5f*cap_scale}
Nsw_p6_17      cap_p6_17    trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_17    cap_p6_17    vss       {0.5f*cap_scale}
Nsw_p6_18      cap_p6_18    trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_18    cap_p6_18    vss       {0.5f*cap_scale}
Nsw_p6_19      cap_p6_19    trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_19    cap_p6_19    vss       {0.5f*cap_scale}
Nsw_p6_20      cap_p6_20    trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_20    cap_p6_20    vss       {0.5f*cap_scale}
Nsw_p6_21      cap_p6_21    trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_21    cap_p6_21    vss       {0.5f*cap_scale}
Nsw_p6_22      cap_p6_22    trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_22    cap_p6_22    vss       {0.5f*cap_scale}
Nsw_p6_23      cap_p6_23    trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_23    cap_p6_23    vss       {0.5f*cap_scale}
Nsw_p6_24      cap_p6_24    trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_24    cap_p6_24    vss       {0.5f*cap_scale}
Nsw_p6_25      cap_p6_25    trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_25    cap_p6_25    vss       {0.5f*cap_scale}
Nsw_p6_26      cap_p6_26    trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_26    cap_p6_26    vss       {0.5f*cap_scale}
Nsw_p6_27      cap_p6_27    trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_27    cap_p6_27    vss       {0.5f*cap_scale}
Nsw_p6_28      cap_p6_28    trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_28    cap_p6_28    vss       {0.5f*cap_scale}
Nsw_p6_29      cap_p6_29    trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_29    cap_p6_29    vss       {0.5f*cap_scale}
Nsw_p6_30      cap_p6_30    trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_30    cap_p6_30    vss       {0.5f*cap_scale}
Nsw_p6_31      cap_p6_31    trim6     int_p     vdd pmos_lvt  l=20n nfin=1
Ctrim_p6_31    cap_p6_31    vss       {0.5f*cap_scale}
Nsw_p_fixed    cap_p_fixed  vss       int_p     vdd pmos_lvt  l=20n nfin=1       ; always on, centres code 64
Ctrim_p_fixed  cap_p_fixed  vss       {0.12f*cap_scale}

* Buffer the latch outputs before the SR latch: its gates on them directly
* moved the threshold by 6 mV with the state it held.
* latch output inverters
Nset_p         set          out_p     vdd       vdd pmos_lvt  l=20n nfin=2       ; light, equal load on out_p
Nset_n         set          out_p     vss       vss nmos_lvt  l=20n nfin=2       ; light, equal load on out_p
Nreset_p       reset        out_n     vdd       vdd pmos_lvt  l=20n nfin=2       ; matches Nset_p
Nreset_n       reset        out_n     vss       vss nmos_lvt  l=20n nfin=2       ; matches Nset_n

* SR latch
Nq_b_p1        q_b_mid      set       vdd       vdd pmos_lvt  l=20n nfin=4       ; stacked, twice the pull-down
Nq_b_p2        q_b          q         q_b_mid   vdd pmos_lvt  l=20n nfin=4       ; stacked, twice the pull-down
Nq_b_n1        q_b          set       vss       vss nmos_lvt  l=20n nfin=2       ; NOR pull-down
Nq_b_n2        q_b          q         vss       vss nmos_lvt  l=20n nfin=2       ; NOR pull-down
Nq_p1          q_mid        reset     vdd       vdd pmos_lvt  l=20n nfin=4       ; matches Nq_b_p1
Nq_p2          q            q_b       q_mid     vdd pmos_lvt  l=20n nfin=4       ; matches Nq_b_p2
Nq_n1          q            reset     vss       vss nmos_lvt  l=20n nfin=2       ; matches Nq_b_n1
Nq_n2          q            q_b       vss       vss nmos_lvt  l=20n nfin=2       ; matches Nq_b_n2

* output driver
Nout_p         decision     q_b       vdd       vdd pmos_lvt  l=20n nfin=4       ; drives the pump switches and capture flop
Nout_n         decision     q_b       vss       vss nmos_lvt  l=20n nfin=4       ; drives the pump switches and capture flop
.ends
