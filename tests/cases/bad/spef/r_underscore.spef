// fault: a resistance written 0_84375 (Python's float() takes it, OpenSTA does not)
// expect: :49: '0_84375' is not a number as SPEF writes one
*SPEF "IEEE 1481-1998"
*DESIGN "line4"
*DATE "OBRIN"
*VENDOR "OBRIN"
*PROGRAM "obrin"
*VERSION "0.1.0"
*DESIGN_FLOW "EXTERNAL_LOADS" "EXTERNAL_SLEWS"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// wire R/C: sg13g2_tech.lef (RPERSQ, CPERSQDIST, EDGECAPACITANCE; vias RESISTANCE per cut)
// rppd w=0.5u l=0.5u: 394.148 ohm, body C 0.1542 fF in two end halves (ngspice, mos_tt_res_typ_27C_1.2V)
// ladder split per tap driver; cut rppd ends joined back for the line prediction:
//   join t1:10 t2:1
//   join t2:10 t3:1
//   join t3:10 t4:1

*PORTS
in I
o_t1 O
o_t1_1 O
o_t1_2 O
o_t1_3 O
o_t2 O
o_t2_1 O
o_t2_2 O
o_t2_3 O
o_t3 O
o_t3_1 O
o_t3_2 O
o_t3_3 O
o_t4 O

*D_NET in 2.51694
*CONN
*P in I
*I drv:A I *L 2.44816 *D sg13g2_buf_2
*CAP
1 in 0.034392
2 drv:A 0.034392
*RES
1 in drv:A 0_84375
*END

*D_NET d0 3.34115
*CONN
*I drv:X O *D sg13g2_buf_2
*I s1:A I *L 2.44816 *D sg13g2_buf_2
*CAP
1 d0:1 0.446496
2 d0:2 0.446496
*RES
1 drv:X d0:1 20
2 d0:1 d0:2 4.944
3 d0:2 s1:A 20
*END

*D_NET t1 16.3287
*CONN
*I s1:X O *D sg13g2_buf_2
*I s2:A I *L 2.44816 *D sg13g2_buf_2
*I tb_t1:A I *L 2.76584 *D sg13g2_inv_1
*I tb_t1_1:A I *L 2.76584 *D sg13g2_inv_1
*I tb_t1_2:A I *L 2.76584 *D sg13g2_inv_1
*I tb_t1_3:A I *L 2.76584 *D sg13g2_inv_1
*CAP
1 s1:X 0.051588
2 t1:1 0.128688
3 t1:2 0.446496
4 t1:3 0.446496
5 t1:4 0.104614
6 t1:5 0.104614
7 t1:6 0.104614
8 t1:7 0.104614
9 t1:8 0.104614
10 t1:9 0.104614
11 t1:11 0.13953
12 t1:12 0.13953
13 t1:13 0.13953
14 t1:14 0.13953
15 t1:15 0.13953
16 t1:16 0.13953
17 t1:17 0.13953
18 t1:18 0.13953
*RES
1 s1:X t1:1 1.26562
2 s1:X t1:2 20
3 t1:2 t1:3 4.944
4 t1:3 s2:A 20
5 t1:1 t1:4 394.148
6 t1:4 t1:5 0.675
7 t1:5 t1:6 394.148
8 t1:6 t1:7 0.675
9 t1:7 t1:8 394.148
10 t1:8 t1:9 0.675
11 t1:9 t1:10 394.148
12 t1:1 t1:11 20
13 t1:11 t1:12 1.545
14 t1:12 tb_t1:A 20
15 t1:4 t1:13 20
16 t1:13 t1:14 1.545
17 t1:14 tb_t1_1:A 20
18 t1:6 t1:15 20
19 t1:15 t1:16 1.545
20 t1:16 tb_t1_2:A 20
21 t1:8 t1:17 20
22 t1:17 t1:18 1.545
23 t1:18 tb_t1_3:A 20
*END

*D_NET t2 16.4058
*CONN
*I s2:X O *D sg13g2_buf_2
*I s3:A I *L 2.44816 *D sg13g2_buf_2
*I tb_t2:A I *L 2.76584 *D sg13g2_inv_1
*I tb_t2_1:A I *L 2.76584 *D sg13g2_inv_1
*I tb_t2_2:A I *L 2.76584 *D sg13g2_inv_1
*I tb_t2_3:A I *L 2.76584 *D sg13g2_inv_1
*CAP
1 s2:X 0.051588
2 t2:1 0.205788
3 t2:2 0.446496
4 t2:3 0.446496
5 t2:4 0.104614
6 t2:5 0.104614
7 t2:6 0.104614
8 t2:7 0.104614
9 t2:8 0.104614
10 t2:9 0.104614
11 t2:11 0.13953
12 t2:12 0.13953
13 t2:13 0.13953
14 t2:14 0.13953
15 t2:15 0.13953
16 t2:16 0.13953
17 t2:17 0.13953
18 t2:18 0.13953
*RES
1 s2:X t2:1 1.26562
2 s2:X t2:2 20
3 t2:2 t2:3 4.944
4 t2:3 s3:A 20
5 t2:1 t2:4 394.148
6 t2:4 t2:5 0.675
7 t2:5 t2:6 394.148
8 t2:6 t2:7 0.675
9 t2:7 t2:8 394.148
10 t2:8 t2:9 0.675
11 t2:9 t2:10 394.148
12 t2:1 t2:11 20
13 t2:11 t2:12 1.545
14 t2:12 tb_t2:A 20
15 t2:4 t2:13 20
16 t2:13 t2:14 1.545
17 t2:14 tb_t2_1:A 20
18 t2:6 t2:15 20
19 t2:15 t2:16 1.545
20 t2:16 tb_t2_2:A 20
21 t2:8 t2:17 20
22 t2:17 t2:18 1.545
23 t2:18 tb_t2_3:A 20
*END

*D_NET t3 16.4058
*CONN
*I s3:X O *D sg13g2_buf_2
*I s4:A I *L 2.44816 *D sg13g2_buf_2
*I tb_t3:A I *L 2.76584 *D sg13g2_inv_1
*I tb_t3_1:A I *L 2.76584 *D sg13g2_inv_1
*I tb_t3_2:A I *L 2.76584 *D sg13g2_inv_1
*I tb_t3_3:A I *L 2.76584 *D sg13g2_inv_1
*CAP
1 s3:X 0.051588
2 t3:1 0.205788
3 t3:2 0.446496
4 t3:3 0.446496
5 t3:4 0.104614
6 t3:5 0.104614
7 t3:6 0.104614
8 t3:7 0.104614
9 t3:8 0.104614
10 t3:9 0.104614
11 t3:11 0.13953
12 t3:12 0.13953
13 t3:13 0.13953
14 t3:14 0.13953
15 t3:15 0.13953
16 t3:16 0.13953
17 t3:17 0.13953
18 t3:18 0.13953
*RES
1 s3:X t3:1 1.26562
2 s3:X t3:2 20
3 t3:2 t3:3 4.944
4 t3:3 s4:A 20
5 t3:1 t3:4 394.148
6 t3:4 t3:5 0.675
7 t3:5 t3:6 394.148
8 t3:6 t3:7 0.675
9 t3:7 t3:8 394.148
10 t3:8 t3:9 0.675
11 t3:9 t3:10 394.148
12 t3:1 t3:11 20
13 t3:11 t3:12 1.545
14 t3:12 tb_t3:A 20
15 t3:4 t3:13 20
16 t3:13 t3:14 1.545
17 t3:14 tb_t3_1:A 20
18 t3:6 t3:15 20
19 t3:15 t3:16 1.545
20 t3:16 tb_t3_2:A 20
21 t3:8 t3:17 20
22 t3:17 t3:18 1.545
23 t3:18 tb_t3_3:A 20
*END

*D_NET t4 3.22518
*CONN
*I s4:X O *D sg13g2_buf_2
*I tb_t4:A I *L 2.76584 *D sg13g2_inv_1
*CAP
1 s4:X 0.051588
2 t4:1 0.128688
3 t4:2 0.13953
4 t4:3 0.13953
*RES
1 s4:X t4:1 1.26562
2 t4:1 t4:2 20
3 t4:2 t4:3 1.545
4 t4:3 tb_t4:A 20
*END

*D_NET o_t1 0.068784
*CONN
*I tb_t1:Y O *D sg13g2_inv_1
*CAP
1 tb_t1:Y 0.034392
2 o_t1 0.034392
*RES
1 tb_t1:Y o_t1 0.84375
*END

*D_NET o_t1_1 0.068784
*CONN
*I tb_t1_1:Y O *D sg13g2_inv_1
*CAP
1 tb_t1_1:Y 0.034392
2 o_t1_1 0.034392
*RES
1 tb_t1_1:Y o_t1_1 0.84375
*END

*D_NET o_t1_2 0.068784
*CONN
*I tb_t1_2:Y O *D sg13g2_inv_1
*CAP
1 tb_t1_2:Y 0.034392
2 o_t1_2 0.034392
*RES
1 tb_t1_2:Y o_t1_2 0.84375
*END

*D_NET o_t1_3 0.068784
*CONN
*I tb_t1_3:Y O *D sg13g2_inv_1
*CAP
1 tb_t1_3:Y 0.034392
2 o_t1_3 0.034392
*RES
1 tb_t1_3:Y o_t1_3 0.84375
*END

*D_NET o_t2 0.068784
*CONN
*I tb_t2:Y O *D sg13g2_inv_1
*CAP
1 tb_t2:Y 0.034392
2 o_t2 0.034392
*RES
1 tb_t2:Y o_t2 0.84375
*END

*D_NET o_t2_1 0.068784
*CONN
*I tb_t2_1:Y O *D sg13g2_inv_1
*CAP
1 tb_t2_1:Y 0.034392
2 o_t2_1 0.034392
*RES
1 tb_t2_1:Y o_t2_1 0.84375
*END

*D_NET o_t2_2 0.068784
*CONN
*I tb_t2_2:Y O *D sg13g2_inv_1
*CAP
1 tb_t2_2:Y 0.034392
2 o_t2_2 0.034392
*RES
1 tb_t2_2:Y o_t2_2 0.84375
*END

*D_NET o_t2_3 0.068784
*CONN
*I tb_t2_3:Y O *D sg13g2_inv_1
*CAP
1 tb_t2_3:Y 0.034392
2 o_t2_3 0.034392
*RES
1 tb_t2_3:Y o_t2_3 0.84375
*END

*D_NET o_t3 0.068784
*CONN
*I tb_t3:Y O *D sg13g2_inv_1
*CAP
1 tb_t3:Y 0.034392
2 o_t3 0.034392
*RES
1 tb_t3:Y o_t3 0.84375
*END

*D_NET o_t3_1 0.068784
*CONN
*I tb_t3_1:Y O *D sg13g2_inv_1
*CAP
1 tb_t3_1:Y 0.034392
2 o_t3_1 0.034392
*RES
1 tb_t3_1:Y o_t3_1 0.84375
*END

*D_NET o_t3_2 0.068784
*CONN
*I tb_t3_2:Y O *D sg13g2_inv_1
*CAP
1 tb_t3_2:Y 0.034392
2 o_t3_2 0.034392
*RES
1 tb_t3_2:Y o_t3_2 0.84375
*END

*D_NET o_t3_3 0.068784
*CONN
*I tb_t3_3:Y O *D sg13g2_inv_1
*CAP
1 tb_t3_3:Y 0.034392
2 o_t3_3 0.034392
*RES
1 tb_t3_3:Y o_t3_3 0.84375
*END

*D_NET o_t4 0.068784
*CONN
*I tb_t4:Y O *D sg13g2_inv_1
*CAP
1 tb_t4:Y 0.034392
2 o_t4 0.034392
*RES
1 tb_t4:Y o_t4 0.84375
*END
