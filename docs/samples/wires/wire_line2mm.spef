*SPEF "IEEE 1481-1998"
*DESIGN "wire_line2mm"
*DATE "0"
*VENDOR "ensora"
*PROGRAM "ensora.wires"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n 0.17563
*CONN
*I drv:X O
*I s1:A I
*I s2:A I
*I s3:A I
*CAP
1 n:2 0.00731792
2 n:3 0.00731792
3 n:4 0.00731792
4 n:5 0.00731792
5 n:6 0.00731792
6 n:7 0.00731792
7 n:8 0.00731792
8 s1:A 0.00731792
9 n:10 0.00731792
10 n:11 0.00731792
11 n:12 0.00731792
12 n:13 0.00731792
13 n:14 0.00731792
14 n:15 0.00731792
15 n:16 0.00731792
16 s2:A 0.00731792
17 n:18 0.00731792
18 n:19 0.00731792
19 n:20 0.00731792
20 n:21 0.00731792
21 n:22 0.00731792
22 n:23 0.00731792
23 n:24 0.00731792
24 s3:A 0.00731792
*RES
1 drv:X n:2 1.48437
2 n:2 n:3 1.48437
3 n:3 n:4 1.48437
4 n:4 n:5 1.48437
5 n:5 n:6 1.48437
6 n:6 n:7 1.48437
7 n:7 n:8 1.48437
8 n:8 s1:A 1.48437
9 s1:A n:10 1.48437
10 n:10 n:11 1.48437
11 n:11 n:12 1.48437
12 n:12 n:13 1.48437
13 n:13 n:14 1.48437
14 n:14 n:15 1.48437
15 n:15 n:16 1.48437
16 n:16 s2:A 1.48437
17 s2:A n:18 1.48437
18 n:18 n:19 1.48437
19 n:19 n:20 1.48437
20 n:20 n:21 1.48437
21 n:21 n:22 1.48437
22 n:22 n:23 1.48437
23 n:23 n:24 1.48437
24 n:24 s3:A 1.48437
*END
