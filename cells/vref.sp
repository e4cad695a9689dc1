* vref: 64-tap ladder from vddq with a binary NMOS tree, plus fixed vref_oh and vref_zq taps

.subckt vref code0 code1 code2 code3 code4 code5 vref vref_oh vref_zq vddq vss

* code inverters
* The cell has no vdd pin, so the complements swing to vddq only.
Npinv0 codeb0 code0 vddq vddq pmos_lvt l=20n nfin=4 nf=3 asej={12*0.918e-15} adej={12*0.918e-15} psej={12*0.122e-6} pdej={12*0.122e-6} $ 1024 fins of complement gates, 123 ps edge at ss
Nninv0 codeb0 code0 vss vss nmos_lvt l=20n nfin=4 nf=3 asej={12*0.918e-15} adej={12*0.918e-15} psej={12*0.122e-6} pdej={12*0.122e-6} $ 1024 fins of complement gates, 123 ps edge at ss
Npinv1 codeb1 code1 vddq vddq pmos_lvt l=20n nfin=4 nf=2 asej={8*0.918e-15} adej={8*0.918e-15} psej={8*0.122e-6} pdej={8*0.122e-6} $ 704 fins of complement gates, 126 ps edge at ss
Nninv1 codeb1 code1 vss vss nmos_lvt l=20n nfin=4 nf=2 asej={8*0.918e-15} adej={8*0.918e-15} psej={8*0.122e-6} pdej={8*0.122e-6} $ 704 fins of complement gates, 126 ps edge at ss
Npinv2 codeb2 code2 vddq vddq pmos_lvt l=20n nfin=4 nf=2 asej={8*0.918e-15} adej={8*0.918e-15} psej={8*0.122e-6} pdej={8*0.122e-6} $ 480 fins of complement gates, 88 ps edge at ss
Nninv2 codeb2 code2 vss vss nmos_lvt l=20n nfin=4 nf=2 asej={8*0.918e-15} adej={8*0.918e-15} psej={8*0.122e-6} pdej={8*0.122e-6} $ 480 fins of complement gates, 88 ps edge at ss
Npinv3 codeb3 code3 vddq vddq pmos_lvt l=20n nfin=4 nf=1 asej={4*0.918e-15} adej={4*0.918e-15} psej={4*0.122e-6} pdej={4*0.122e-6} $ 352 fins of complement gates, 124 ps edge at ss
Nninv3 codeb3 code3 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*0.918e-15} adej={4*0.918e-15} psej={4*0.122e-6} pdej={4*0.122e-6} $ 352 fins of complement gates, 124 ps edge at ss
Npinv4 codeb4 code4 vddq vddq pmos_lvt l=20n nfin=4 nf=1 asej={4*0.918e-15} adej={4*0.918e-15} psej={4*0.122e-6} pdej={4*0.122e-6} $ 240 fins of complement gates, 79 ps edge at ss
Nninv4 codeb4 code4 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*0.918e-15} adej={4*0.918e-15} psej={4*0.122e-6} pdej={4*0.122e-6} $ 240 fins of complement gates, 79 ps edge at ss
Npinv5 codeb5 code5 vddq vddq pmos_lvt l=20n nfin=4 nf=1 asej={4*0.918e-15} adej={4*0.918e-15} psej={4*0.122e-6} pdej={4*0.122e-6} $ 176 fins of complement gates, 61 ps edge at ss
Nninv5 codeb5 code5 vss vss nmos_lvt l=20n nfin=4 nf=1 asej={4*0.918e-15} adej={4*0.918e-15} psej={4*0.122e-6} pdej={4*0.122e-6} $ 176 fins of complement gates, 61 ps edge at ss

* main ladder, 18 ohm a step
* 25 to 175 mV at vddq 0.5 V. 3.78 kohm in all draws 0.17 mA at ff with the fixed taps
* and adds at most 0.86 kohm to the source resistance, at the top code.
Rmtop vddq t63 {136.5*18*rscale}
Rm63 t63 t62 {18*rscale}
Rm62 t62 t61 {18*rscale}
Rm61 t61 t60 {18*rscale}
Rm60 t60 t59 {18*rscale}
Rm59 t59 t58 {18*rscale}
Rm58 t58 t57 {18*rscale}
Rm57 t57 t56 {18*rscale}
Rm56 t56 t55 {18*rscale}
Rm55 t55 t54 {18*rscale}
Rm54 t54 t53 {18*rscale}
Rm53 t53 t52 {18*rscale}
Rm52 t52 t51 {18*rscale}
Rm51 t51 t50 {18*rscale}
Rm50 t50 t49 {18*rscale}
Rm49 t49 t48 {18*rscale}
Rm48 t48 t47 {18*rscale}
Rm47 t47 t46 {18*rscale}
Rm46 t46 t45 {18*rscale}
Rm45 t45 t44 {18*rscale}
Rm44 t44 t43 {18*rscale}
Rm43 t43 t42 {18*rscale}
Rm42 t42 t41 {18*rscale}
Rm41 t41 t40 {18*rscale}
Rm40 t40 t39 {18*rscale}
Rm39 t39 t38 {18*rscale}
Rm38 t38 t37 {18*rscale}
Rm37 t37 t36 {18*rscale}
Rm36 t36 t35 {18*rscale}
Rm35 t35 t34 {18*rscale}
Rm34 t34 t33 {18*rscale}
Rm33 t33 t32 {18*rscale}
Rm32 t32 t31 {18*rscale}
Rm31 t31 t30 {18*rscale}
Rm30 t30 t29 {18*rscale}
Rm29 t29 t28 {18*rscale}
Rm28 t28 t27 {18*rscale}
Rm27 t27 t26 {18*rscale}
Rm26 t26 t25 {18*rscale}
Rm25 t25 t24 {18*rscale}
Rm24 t24 t23 {18*rscale}
Rm23 t23 t22 {18*rscale}
Rm22 t22 t21 {18*rscale}
Rm21 t21 t20 {18*rscale}
Rm20 t20 t19 {18*rscale}
Rm19 t19 t18 {18*rscale}
Rm18 t18 t17 {18*rscale}
Rm17 t17 t16 {18*rscale}
Rm16 t16 t15 {18*rscale}
Rm15 t15 t14 {18*rscale}
Rm14 t14 t13 {18*rscale}
Rm13 t13 t12 {18*rscale}
Rm12 t12 t11 {18*rscale}
Rm11 t11 t10 {18*rscale}
Rm10 t10 t9 {18*rscale}
Rm9 t9 t8 {18*rscale}
Rm8 t8 t7 {18*rscale}
Rm7 t7 t6 {18*rscale}
Rm6 t6 t5 {18*rscale}
Rm5 t5 t4 {18*rscale}
Rm4 t4 t3 {18*rscale}
Rm3 t3 t2 {18*rscale}
Rm2 t2 t1 {18*rscale}
Rm1 t1 t0 {18*rscale}
Rmbot t0 vss {10.5*18*rscale}

* select tree
* A level's fins go as one over the square root of its device count, which gives the
* least total width for the resistance: about 2 kohm of tree at the slowest code (60) at
* ss. The complement switches get about twice the fins of the true side, because their
* gates reach vddq only and the top codes leave them 0.3 V of drive at ss.

* tree level 1, code0 (16 and 32 fins)
Ns0_0 a0 codeb0 t0 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_1 a0 code0 t1 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_2 a1 codeb0 t2 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_3 a1 code0 t3 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_4 a2 codeb0 t4 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_5 a2 code0 t5 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_6 a3 codeb0 t6 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_7 a3 code0 t7 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_8 a4 codeb0 t8 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_9 a4 code0 t9 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_10 a5 codeb0 t10 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_11 a5 code0 t11 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_12 a6 codeb0 t12 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_13 a6 code0 t13 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_14 a7 codeb0 t14 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_15 a7 code0 t15 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_16 a8 codeb0 t16 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_17 a8 code0 t17 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_18 a9 codeb0 t18 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_19 a9 code0 t19 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_20 a10 codeb0 t20 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_21 a10 code0 t21 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_22 a11 codeb0 t22 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_23 a11 code0 t23 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_24 a12 codeb0 t24 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_25 a12 code0 t25 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_26 a13 codeb0 t26 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_27 a13 code0 t27 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_28 a14 codeb0 t28 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_29 a14 code0 t29 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_30 a15 codeb0 t30 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_31 a15 code0 t31 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_32 a16 codeb0 t32 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_33 a16 code0 t33 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_34 a17 codeb0 t34 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_35 a17 code0 t35 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_36 a18 codeb0 t36 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_37 a18 code0 t37 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_38 a19 codeb0 t38 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_39 a19 code0 t39 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_40 a20 codeb0 t40 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_41 a20 code0 t41 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_42 a21 codeb0 t42 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_43 a21 code0 t43 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_44 a22 codeb0 t44 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_45 a22 code0 t45 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_46 a23 codeb0 t46 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_47 a23 code0 t47 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_48 a24 codeb0 t48 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_49 a24 code0 t49 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_50 a25 codeb0 t50 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_51 a25 code0 t51 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_52 a26 codeb0 t52 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_53 a26 code0 t53 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_54 a27 codeb0 t54 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_55 a27 code0 t55 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_56 a28 codeb0 t56 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_57 a28 code0 t57 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_58 a29 codeb0 t58 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_59 a29 code0 t59 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_60 a30 codeb0 t60 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_61 a30 code0 t61 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}
Ns0_62 a31 codeb0 t62 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns0_63 a31 code0 t63 vss nmos_lvt l=20n nfin=4 nf=4 asej={16*0.918e-15} adej={16*0.918e-15} psej={16*0.122e-6} pdej={16*0.122e-6}

* tree level 2, code1 (24 and 44 fins)
Ns1_0 b0 codeb1 a0 vss nmos_lvt l=20n nfin=4 nf=11 asej={44*0.918e-15} adej={44*0.918e-15} psej={44*0.122e-6} pdej={44*0.122e-6}
Ns1_1 b0 code1 a1 vss nmos_lvt l=20n nfin=4 nf=6 asej={24*0.918e-15} adej={24*0.918e-15} psej={24*0.122e-6} pdej={24*0.122e-6}
Ns1_2 b1 codeb1 a2 vss nmos_lvt l=20n nfin=4 nf=11 asej={44*0.918e-15} adej={44*0.918e-15} psej={44*0.122e-6} pdej={44*0.122e-6}
Ns1_3 b1 code1 a3 vss nmos_lvt l=20n nfin=4 nf=6 asej={24*0.918e-15} adej={24*0.918e-15} psej={24*0.122e-6} pdej={24*0.122e-6}
Ns1_4 b2 codeb1 a4 vss nmos_lvt l=20n nfin=4 nf=11 asej={44*0.918e-15} adej={44*0.918e-15} psej={44*0.122e-6} pdej={44*0.122e-6}
Ns1_5 b2 code1 a5 vss nmos_lvt l=20n nfin=4 nf=6 asej={24*0.918e-15} adej={24*0.918e-15} psej={24*0.122e-6} pdej={24*0.122e-6}
Ns1_6 b3 codeb1 a6 vss nmos_lvt l=20n nfin=4 nf=11 asej={44*0.918e-15} adej={44*0.918e-15} psej={44*0.122e-6} pdej={44*0.122e-6}
Ns1_7 b3 code1 a7 vss nmos_lvt l=20n nfin=4 nf=6 asej={24*0.918e-15} adej={24*0.918e-15} psej={24*0.122e-6} pdej={24*0.122e-6}
Ns1_8 b4 codeb1 a8 vss nmos_lvt l=20n nfin=4 nf=11 asej={44*0.918e-15} adej={44*0.918e-15} psej={44*0.122e-6} pdej={44*0.122e-6}
Ns1_9 b4 code1 a9 vss nmos_lvt l=20n nfin=4 nf=6 asej={24*0.918e-15} adej={24*0.918e-15} psej={24*0.122e-6} pdej={24*0.122e-6}
Ns1_10 b5 codeb1 a10 vss nmos_lvt l=20n nfin=4 nf=11 asej={44*0.918e-15} adej={44*0.918e-15} psej={44*0.122e-6} pdej={44*0.122e-6}
Ns1_11 b5 code1 a11 vss nmos_lvt l=20n nfin=4 nf=6 asej={24*0.918e-15} adej={24*0.918e-15} psej={24*0.122e-6} pdej={24*0.122e-6}
Ns1_12 b6 codeb1 a12 vss nmos_lvt l=20n nfin=4 nf=11 asej={44*0.918e-15} adej={44*0.918e-15} psej={44*0.122e-6} pdej={44*0.122e-6}
Ns1_13 b6 code1 a13 vss nmos_lvt l=20n nfin=4 nf=6 asej={24*0.918e-15} adej={24*0.918e-15} psej={24*0.122e-6} pdej={24*0.122e-6}
Ns1_14 b7 codeb1 a14 vss nmos_lvt l=20n nfin=4 nf=11 asej={44*0.918e-15} adej={44*0.918e-15} psej={44*0.122e-6} pdej={44*0.122e-6}
Ns1_15 b7 code1 a15 vss nmos_lvt l=20n nfin=4 nf=6 asej={24*0.918e-15} adej={24*0.918e-15} psej={24*0.122e-6} pdej={24*0.122e-6}
Ns1_16 b8 codeb1 a16 vss nmos_lvt l=20n nfin=4 nf=11 asej={44*0.918e-15} adej={44*0.918e-15} psej={44*0.122e-6} pdej={44*0.122e-6}
Ns1_17 b8 code1 a17 vss nmos_lvt l=20n nfin=4 nf=6 asej={24*0.918e-15} adej={24*0.918e-15} psej={24*0.122e-6} pdej={24*0.122e-6}
Ns1_18 b9 codeb1 a18 vss nmos_lvt l=20n nfin=4 nf=11 asej={44*0.918e-15} adej={44*0.918e-15} psej={44*0.122e-6} pdej={44*0.122e-6}
Ns1_19 b9 code1 a19 vss nmos_lvt l=20n nfin=4 nf=6 asej={24*0.918e-15} adej={24*0.918e-15} psej={24*0.122e-6} pdej={24*0.122e-6}
Ns1_20 b10 codeb1 a20 vss nmos_lvt l=20n nfin=4 nf=11 asej={44*0.918e-15} adej={44*0.918e-15} psej={44*0.122e-6} pdej={44*0.122e-6}
Ns1_21 b10 code1 a21 vss nmos_lvt l=20n nfin=4 nf=6 asej={24*0.918e-15} adej={24*0.918e-15} psej={24*0.122e-6} pdej={24*0.122e-6}
Ns1_22 b11 codeb1 a22 vss nmos_lvt l=20n nfin=4 nf=11 asej={44*0.918e-15} adej={44*0.918e-15} psej={44*0.122e-6} pdej={44*0.122e-6}
Ns1_23 b11 code1 a23 vss nmos_lvt l=20n nfin=4 nf=6 asej={24*0.918e-15} adej={24*0.918e-15} psej={24*0.122e-6} pdej={24*0.122e-6}
Ns1_24 b12 codeb1 a24 vss nmos_lvt l=20n nfin=4 nf=11 asej={44*0.918e-15} adej={44*0.918e-15} psej={44*0.122e-6} pdej={44*0.122e-6}
Ns1_25 b12 code1 a25 vss nmos_lvt l=20n nfin=4 nf=6 asej={24*0.918e-15} adej={24*0.918e-15} psej={24*0.122e-6} pdej={24*0.122e-6}
Ns1_26 b13 codeb1 a26 vss nmos_lvt l=20n nfin=4 nf=11 asej={44*0.918e-15} adej={44*0.918e-15} psej={44*0.122e-6} pdej={44*0.122e-6}
Ns1_27 b13 code1 a27 vss nmos_lvt l=20n nfin=4 nf=6 asej={24*0.918e-15} adej={24*0.918e-15} psej={24*0.122e-6} pdej={24*0.122e-6}
Ns1_28 b14 codeb1 a28 vss nmos_lvt l=20n nfin=4 nf=11 asej={44*0.918e-15} adej={44*0.918e-15} psej={44*0.122e-6} pdej={44*0.122e-6}
Ns1_29 b14 code1 a29 vss nmos_lvt l=20n nfin=4 nf=6 asej={24*0.918e-15} adej={24*0.918e-15} psej={24*0.122e-6} pdej={24*0.122e-6}
Ns1_30 b15 codeb1 a30 vss nmos_lvt l=20n nfin=4 nf=11 asej={44*0.918e-15} adej={44*0.918e-15} psej={44*0.122e-6} pdej={44*0.122e-6}
Ns1_31 b15 code1 a31 vss nmos_lvt l=20n nfin=4 nf=6 asej={24*0.918e-15} adej={24*0.918e-15} psej={24*0.122e-6} pdej={24*0.122e-6}

* tree level 3, code2 (32 and 60 fins)
Ns2_0 c0 codeb2 b0 vss nmos_lvt l=20n nfin=4 nf=15 asej={60*0.918e-15} adej={60*0.918e-15} psej={60*0.122e-6} pdej={60*0.122e-6}
Ns2_1 c0 code2 b1 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns2_2 c1 codeb2 b2 vss nmos_lvt l=20n nfin=4 nf=15 asej={60*0.918e-15} adej={60*0.918e-15} psej={60*0.122e-6} pdej={60*0.122e-6}
Ns2_3 c1 code2 b3 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns2_4 c2 codeb2 b4 vss nmos_lvt l=20n nfin=4 nf=15 asej={60*0.918e-15} adej={60*0.918e-15} psej={60*0.122e-6} pdej={60*0.122e-6}
Ns2_5 c2 code2 b5 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns2_6 c3 codeb2 b6 vss nmos_lvt l=20n nfin=4 nf=15 asej={60*0.918e-15} adej={60*0.918e-15} psej={60*0.122e-6} pdej={60*0.122e-6}
Ns2_7 c3 code2 b7 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns2_8 c4 codeb2 b8 vss nmos_lvt l=20n nfin=4 nf=15 asej={60*0.918e-15} adej={60*0.918e-15} psej={60*0.122e-6} pdej={60*0.122e-6}
Ns2_9 c4 code2 b9 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns2_10 c5 codeb2 b10 vss nmos_lvt l=20n nfin=4 nf=15 asej={60*0.918e-15} adej={60*0.918e-15} psej={60*0.122e-6} pdej={60*0.122e-6}
Ns2_11 c5 code2 b11 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns2_12 c6 codeb2 b12 vss nmos_lvt l=20n nfin=4 nf=15 asej={60*0.918e-15} adej={60*0.918e-15} psej={60*0.122e-6} pdej={60*0.122e-6}
Ns2_13 c6 code2 b13 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}
Ns2_14 c7 codeb2 b14 vss nmos_lvt l=20n nfin=4 nf=15 asej={60*0.918e-15} adej={60*0.918e-15} psej={60*0.122e-6} pdej={60*0.122e-6}
Ns2_15 c7 code2 b15 vss nmos_lvt l=20n nfin=4 nf=8 asej={32*0.918e-15} adej={32*0.918e-15} psej={32*0.122e-6} pdej={32*0.122e-6}

* tree level 4, code3 (48 and 88 fins)
Ns3_0 e0 codeb3 c0 vss nmos_lvt l=20n nfin=4 nf=22 asej={88*0.918e-15} adej={88*0.918e-15} psej={88*0.122e-6} pdej={88*0.122e-6}
Ns3_1 e0 code3 c1 vss nmos_lvt l=20n nfin=4 nf=12 asej={48*0.918e-15} adej={48*0.918e-15} psej={48*0.122e-6} pdej={48*0.122e-6}
Ns3_2 e1 codeb3 c2 vss nmos_lvt l=20n nfin=4 nf=22 asej={88*0.918e-15} adej={88*0.918e-15} psej={88*0.122e-6} pdej={88*0.122e-6}
Ns3_3 e1 code3 c3 vss nmos_lvt l=20n nfin=4 nf=12 asej={48*0.918e-15} adej={48*0.918e-15} psej={48*0.122e-6} pdej={48*0.122e-6}
Ns3_4 e2 codeb3 c4 vss nmos_lvt l=20n nfin=4 nf=22 asej={88*0.918e-15} adej={88*0.918e-15} psej={88*0.122e-6} pdej={88*0.122e-6}
Ns3_5 e2 code3 c5 vss nmos_lvt l=20n nfin=4 nf=12 asej={48*0.918e-15} adej={48*0.918e-15} psej={48*0.122e-6} pdej={48*0.122e-6}
Ns3_6 e3 codeb3 c6 vss nmos_lvt l=20n nfin=4 nf=22 asej={88*0.918e-15} adej={88*0.918e-15} psej={88*0.122e-6} pdej={88*0.122e-6}
Ns3_7 e3 code3 c7 vss nmos_lvt l=20n nfin=4 nf=12 asej={48*0.918e-15} adej={48*0.918e-15} psej={48*0.122e-6} pdej={48*0.122e-6}

* tree level 5, code4 (64 and 120 fins)
Ns4_0 f0 codeb4 e0 vss nmos_lvt l=20n nfin=4 nf=30 asej={120*0.918e-15} adej={120*0.918e-15} psej={120*0.122e-6} pdej={120*0.122e-6}
Ns4_1 f0 code4 e1 vss nmos_lvt l=20n nfin=4 nf=16 asej={64*0.918e-15} adej={64*0.918e-15} psej={64*0.122e-6} pdej={64*0.122e-6}
Ns4_2 f1 codeb4 e2 vss nmos_lvt l=20n nfin=4 nf=30 asej={120*0.918e-15} adej={120*0.918e-15} psej={120*0.122e-6} pdej={120*0.122e-6}
Ns4_3 f1 code4 e3 vss nmos_lvt l=20n nfin=4 nf=16 asej={64*0.918e-15} adej={64*0.918e-15} psej={64*0.122e-6} pdej={64*0.122e-6}

* tree level 6, code5 (96 and 176 fins)
Ns5_0 vref codeb5 f0 vss nmos_lvt l=20n nfin=4 nf=44 asej={176*0.918e-15} adej={176*0.918e-15} psej={176*0.122e-6} pdej={176*0.122e-6}
Ns5_1 vref code5 f1 vss nmos_lvt l=20n nfin=4 nf=24 asej={96*0.918e-15} adej={96*0.918e-15} psej={96*0.122e-6} pdej={96*0.122e-6}

Cvref vref vss {1.5p*cscale} $ holds rxamp's kick of up to 0.9 fC a DQ edge to 0.7 mV at ff

* fixed taps, 1 kohm units (57, 18, 20), 5 uA
Rotop vddq vref_oh {57k*rscale}
Romid vref_oh vref_zq {18k*rscale}
Rzbot vref_zq vss {20k*rscale}
Coh vref_oh vss {1p*cscale}
Czq vref_zq vss {1p*cscale}

* wire load
Cw_codeb0 codeb0 vss {cwire}
Cw_codeb1 codeb1 vss {cwire}
Cw_codeb2 codeb2 vss {cwire}
Cw_codeb3 codeb3 vss {cwire}
Cw_codeb4 codeb4 vss {cwire}
Cw_codeb5 codeb5 vss {cwire}
Cw_t0 t0 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_t4 t4 vss {cwire}
Cw_t5 t5 vss {cwire}
Cw_t6 t6 vss {cwire}
Cw_t7 t7 vss {cwire}
Cw_t8 t8 vss {cwire}
Cw_t9 t9 vss {cwire}
Cw_t10 t10 vss {cwire}
Cw_t11 t11 vss {cwire}
Cw_t12 t12 vss {cwire}
Cw_t13 t13 vss {cwire}
Cw_t14 t14 vss {cwire}
Cw_t15 t15 vss {cwire}
Cw_t16 t16 vss {cwire}
Cw_t17 t17 vss {cwire}
Cw_t18 t18 vss {cwire}
Cw_t19 t19 vss {cwire}
Cw_t20 t20 vss {cwire}
Cw_t21 t21 vss {cwire}
Cw_t22 t22 vss {cwire}
Cw_t23 t23 vss {cwire}
Cw_t24 t24 vss {cwire}
Cw_t25 t25 vss {cwire}
Cw_t26 t26 vss {cwire}
Cw_t27 t27 vss {cwire}
Cw_t28 t28 vss {cwire}
Cw_t29 t29 vss {cwire}
Cw_t30 t30 vss {cwire}
Cw_t31 t31 vss {cwire}
Cw_t32 t32 vss {cwire}
Cw_t33 t33 vss {cwire}
Cw_t34 t34 vss {cwire}
Cw_t35 t35 vss {cwire}
Cw_t36 t36 vss {cwire}
Cw_t37 t37 vss {cwire}
Cw_t38 t38 vss {cwire}
Cw_t39 t39 vss {cwire}
Cw_t40 t40 vss {cwire}
Cw_t41 t41 vss {cwire}
Cw_t42 t42 vss {cwire}
Cw_t43 t43 vss {cwire}
Cw_t44 t44 vss {cwire}
Cw_t45 t45 vss {cwire}
Cw_t46 t46 vss {cwire}
Cw_t47 t47 vss {cwire}
Cw_t48 t48 vss {cwire}
Cw_t49 t49 vss {cwire}
Cw_t50 t50 vss {cwire}
Cw_t51 t51 vss {cwire}
Cw_t52 t52 vss {cwire}
Cw_t53 t53 vss {cwire}
Cw_t54 t54 vss {cwire}
Cw_t55 t55 vss {cwire}
Cw_t56 t56 vss {cwire}
Cw_t57 t57 vss {cwire}
Cw_t58 t58 vss {cwire}
Cw_t59 t59 vss {cwire}
Cw_t60 t60 vss {cwire}
Cw_t61 t61 vss {cwire}
Cw_t62 t62 vss {cwire}
Cw_t63 t63 vss {cwire}
Cw_a0 a0 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_a4 a4 vss {cwire}
Cw_a5 a5 vss {cwire}
Cw_a6 a6 vss {cwire}
Cw_a7 a7 vss {cwire}
Cw_a8 a8 vss {cwire}
Cw_a9 a9 vss {cwire}
Cw_a10 a10 vss {cwire}
Cw_a11 a11 vss {cwire}
Cw_a12 a12 vss {cwire}
Cw_a13 a13 vss {cwire}
Cw_a14 a14 vss {cwire}
Cw_a15 a15 vss {cwire}
Cw_a16 a16 vss {cwire}
Cw_a17 a17 vss {cwire}
Cw_a18 a18 vss {cwire}
Cw_a19 a19 vss {cwire}
Cw_a20 a20 vss {cwire}
Cw_a21 a21 vss {cwire}
Cw_a22 a22 vss {cwire}
Cw_a23 a23 vss {cwire}
Cw_a24 a24 vss {cwire}
Cw_a25 a25 vss {cwire}
Cw_a26 a26 vss {cwire}
Cw_a27 a27 vss {cwire}
Cw_a28 a28 vss {cwire}
Cw_a29 a29 vss {cwire}
Cw_a30 a30 vss {cwire}
Cw_a31 a31 vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_b4 b4 vss {cwire}
Cw_b5 b5 vss {cwire}
Cw_b6 b6 vss {cwire}
Cw_b7 b7 vss {cwire}
Cw_b8 b8 vss {cwire}
Cw_b9 b9 vss {cwire}
Cw_b10 b10 vss {cwire}
Cw_b11 b11 vss {cwire}
Cw_b12 b12 vss {cwire}
Cw_b13 b13 vss {cwire}
Cw_b14 b14 vss {cwire}
Cw_b15 b15 vss {cwire}
Cw_c0 c0 vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_c3 c3 vss {cwire}
Cw_c4 c4 vss {cwire}
Cw_c5 c5 vss {cwire}
Cw_c6 c6 vss {cwire}
Cw_c7 c7 vss {cwire}
Cw_e0 e0 vss {cwire}
Cw_e1 e1 vss {cwire}
Cw_e2 e2 vss {cwire}
Cw_e3 e3 vss {cwire}
Cw_f0 f0 vss {cwire}
Cw_f1 f1 vss {cwire}
Cw_vref vref vss {cwire}
Cw_vref_oh vref_oh vss {cwire}
Cw_vref_zq vref_zq vss {cwire}
.ends vref
