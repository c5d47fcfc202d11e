*SPEF "IEEE 1481-1998"
*DESIGN "wire_line10mm"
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

*D_NET n 0.87815
*CONN
*I drv:X O
*I s1:A I
*CAP
1 n:2 0.0219538
2 n:3 0.0219538
3 n:4 0.0219538
4 n:5 0.0219538
5 n:6 0.0219538
6 n:7 0.0219538
7 n:8 0.0219538
8 n:9 0.0219538
9 n:10 0.0219538
10 n:11 0.0219538
11 n:12 0.0219538
12 n:13 0.0219538
13 n:14 0.0219538
14 n:15 0.0219538
15 n:16 0.0219538
16 n:17 0.0219538
17 n:18 0.0219538
18 n:19 0.0219538
19 n:20 0.0219538
20 n:21 0.0219538
21 n:22 0.0219538
22 n:23 0.0219538
23 n:24 0.0219538
24 n:25 0.0219538
25 n:26 0.0219538
26 n:27 0.0219538
27 n:28 0.0219538
28 n:29 0.0219538
29 n:30 0.0219538
30 n:31 0.0219538
31 n:32 0.0219538
32 n:33 0.0219538
33 n:34 0.0219538
34 n:35 0.0219538
35 n:36 0.0219538
36 n:37 0.0219538
37 n:38 0.0219538
38 n:39 0.0219538
39 n:40 0.0219538
40 s1:A 0.0219538
*RES
1 drv:X n:2 4.45312
2 n:2 n:3 4.45312
3 n:3 n:4 4.45312
4 n:4 n:5 4.45312
5 n:5 n:6 4.45312
6 n:6 n:7 4.45312
7 n:7 n:8 4.45312
8 n:8 n:9 4.45312
9 n:9 n:10 4.45312
10 n:10 n:11 4.45312
11 n:11 n:12 4.45312
12 n:12 n:13 4.45312
13 n:13 n:14 4.45312
14 n:14 n:15 4.45312
15 n:15 n:16 4.45312
16 n:16 n:17 4.45312
17 n:17 n:18 4.45312
18 n:18 n:19 4.45312
19 n:19 n:20 4.45312
20 n:20 n:21 4.45312
21 n:21 n:22 4.45312
22 n:22 n:23 4.45312
23 n:23 n:24 4.45312
24 n:24 n:25 4.45312
25 n:25 n:26 4.45312
26 n:26 n:27 4.45312
27 n:27 n:28 4.45312
28 n:28 n:29 4.45312
29 n:29 n:30 4.45312
30 n:30 n:31 4.45312
31 n:31 n:32 4.45312
32 n:32 n:33 4.45312
33 n:33 n:34 4.45312
34 n:34 n:35 4.45312
35 n:35 n:36 4.45312
36 n:36 n:37 4.45312
37 n:37 n:38 4.45312
38 n:38 n:39 4.45312
39 n:39 n:40 4.45312
40 n:40 s1:A 4.45312
*END
