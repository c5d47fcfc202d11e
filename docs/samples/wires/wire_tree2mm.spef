*SPEF "IEEE 1481-1998"
*DESIGN "wire_tree2mm"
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
1 n:2 0.00548844
2 n:3 0.00548844
3 n:4 0.00548844
4 n:5 0.00548844
5 n:6 0.00548844
6 n:7 0.00548844
7 n:8 0.00548844
8 n:9 0.00548844
9 n:10 0.00548844
10 n:11 0.00548844
11 n:12 0.00548844
12 n:13 0.00548844
13 n:14 0.00548844
14 n:15 0.00548844
15 n:16 0.00548844
16 s1:A 0.00548844
17 n:18 0.00548844
18 n:19 0.00548844
19 n:20 0.00548844
20 n:21 0.00548844
21 n:22 0.00548844
22 n:23 0.00548844
23 n:24 0.00548844
24 s2:A 0.00548844
25 n:26 0.00548844
26 n:27 0.00548844
27 n:28 0.00548844
28 n:29 0.00548844
29 n:30 0.00548844
30 n:31 0.00548844
31 n:32 0.00548844
32 s3:A 0.00548844
*RES
1 drv:X n:2 1.11328
2 n:2 n:3 1.11328
3 n:3 n:4 1.11328
4 n:4 n:5 1.11328
5 n:5 n:6 1.11328
6 n:6 n:7 1.11328
7 n:7 n:8 1.11328
8 n:8 n:9 1.11328
9 n:9 n:10 1.11328
10 n:10 n:11 1.11328
11 n:11 n:12 1.11328
12 n:12 n:13 1.11328
13 n:13 n:14 1.11328
14 n:14 n:15 1.11328
15 n:15 n:16 1.11328
16 n:16 s1:A 1.11328
17 n:9 n:18 1.11328
18 n:18 n:19 1.11328
19 n:19 n:20 1.11328
20 n:20 n:21 1.11328
21 n:21 n:22 1.11328
22 n:22 n:23 1.11328
23 n:23 n:24 1.11328
24 n:24 s2:A 1.11328
25 n:9 n:26 1.11328
26 n:26 n:27 1.11328
27 n:27 n:28 1.11328
28 n:28 n:29 1.11328
29 n:29 n:30 1.11328
30 n:30 n:31 1.11328
31 n:31 n:32 1.11328
32 n:32 s3:A 1.11328
*END
