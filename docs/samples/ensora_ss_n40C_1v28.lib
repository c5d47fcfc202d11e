library ("ensora_ss_n40C_1v28") {
    /* Written by Ensora 0.1.0 on 2026-12-17 from ngspice runs at
       ss_n40C_1v28 (models: section ss) of the netlists named below.
       Netlist view: extracted
       Extraction: Magic 8.3.629; Magic ext2spice: device ad/as/pd/ps, every ground and coupling capacitance (cthresh 0), wiring resistance of extresist (tolerance 1) with the capacitances of the plain extraction; LVS by Netgen against the kit's schematic netlist
       Left out by the accuracy gates (ensora/flows/gates.py; report.md and results.json beside this file name the gate and the error): lpflow_inputiso1p_1, lpflow_inputiso0n_1, lpflow_isobufsrc_4, lpflow_clkinvkapwr_2, lpflow_inputisolatch_1.
       Power: leakage_power per state from an ngspice operating point (each supply's DC current x
       its voltage, summed per related_pg_pin); cell_leakage_power the mean over the states.
       internal_power: each supply's energy over an edge's window (edge start to next edge
       start), summed per related_pg_pin. On outputs the half C V^2 of the load (the switching
       energy a tool adds per output edge) is taken out of every rise_power and fall_power, as
       in the kit's library, so a value can be negative and is written as measured. On inputs:
       edges that switch no output, in the state given as when. Energy in 1V x 1pf = 1pJ.
       Input edges of every table: predriver_clkinv_2_fo2_5ff: pre-driver: output of stage 3 of 4 kit clkinv_2 in a chain with a fanout of 2 and 5 fF of wire at every stage (recorded at ss_n40C_1v28); crossing times of normalized levels 0.002-0.998, extended linearly to 0 and 1, in units of the edge's 20-80 % time.
       Validated by ensora validate: cells that its accuracy gates left out were removed from ensora_ss_n40C_1v28.lib: none (validate's report.md names each gate and error).
*/
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 5;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_inout_pin_cap : 0;
    default_fanout_load : 1;
    nom_process : 1.0000000;
    nom_temperature : -40.0000000;
    nom_voltage : 1.2800000;
    voltage_map ("KAPWR", 1.2800000);
    voltage_map ("LOWLVPWR", 1.2800000);
    voltage_map ("VGND", 0.0000000);
    voltage_map ("VNB", 0.0000000);
    voltage_map ("VPB", 1.2800000);
    voltage_map ("VPWR", 1.2800000);
    voltage_map ("VPWRIN", 1.2800000);
    operating_conditions ("ss_n40C_1v28") {
        process : 1.0000000;
        temperature : -40.0000000;
        voltage : 1.2800000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ss_n40C_1v28";
    lu_table_template ("ensora_del_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("ensora_power_7_7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("ensora_driver_waveform_9_29") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29");
    }
    normalized_driver_waveform ("ensora_driver_waveform_9_29") {
        driver_waveform_name : "predriver_clkinv_2_fo2_5ff_rise";
        index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.0573722, 1.7747700, 2.9789008, 5.0000000");
        index_2 ("0.0000000, 0.0020000, 0.0050000, 0.0100000, 0.0200000, 0.0500000, 0.1000000, 0.1500000, 0.2000000, 0.2500000, 0.3000000, 0.3500000, 0.4000000, 0.4500000, 0.5000000, 0.5500000, 0.6000000, 0.6500000, 0.7000000, 0.7500000, 0.8000000, 0.8500000, 0.9000000, 0.9500000, 0.9800000, 0.9900000, 0.9950000, 0.9980000, 1.0000000");
        values ("0.0000000, 0.0000508, 0.0001270, 0.0002484, 0.0004774, 0.0010972, 0.0020234, 0.0028917, 0.0037263, 0.0045324, 0.0053143, 0.0060791, 0.0068344, 0.0075880, 0.0083506, 0.0091351, 0.0099491, 0.0107976, 0.0116915, 0.0126550, 0.0137263, 0.0149828, 0.0166665, 0.0197093, 0.0225058, 0.0242131, 0.0258613, 0.0280153, 0.0294512", \
                "0.0000000, 0.0001431, 0.0003578, 0.0006998, 0.0013451, 0.0030911, 0.0057006, 0.0081468, 0.0104979, 0.0127691, 0.0149718, 0.0171265, 0.0192543, 0.0213773, 0.0235259, 0.0257361, 0.0280294, 0.0304197, 0.0329380, 0.0356525, 0.0386706, 0.0422105, 0.0469540, 0.0555264, 0.0634050, 0.0682147, 0.0728584, 0.0789266, 0.0829720", \
                "0.0000000, 0.0004032, 0.0010080, 0.0019715, 0.0037895, 0.0087086, 0.0160601, 0.0229517, 0.0295754, 0.0359740, 0.0421797, 0.0482500, 0.0542447, 0.0602256, 0.0662788, 0.0725055, 0.0789663, 0.0857006, 0.0927953, 0.1004426, 0.1089455, 0.1189183, 0.1322822, 0.1564330, 0.1786290, 0.1921794, 0.2052618, 0.2223574, 0.2337545", \
                "0.0000000, 0.0011359, 0.0028397, 0.0055541, 0.0106759, 0.0245345, 0.0452456, 0.0646612, 0.0833218, 0.1013485, 0.1188316, 0.1359332, 0.1528219, 0.1696719, 0.1867252, 0.2042676, 0.2224693, 0.2414417, 0.2614295, 0.2829739, 0.3069288, 0.3350250, 0.3726746, 0.4407139, 0.5032460, 0.5414211, 0.5782779, 0.6264409, 0.6585497", \
                "0.0000000, 0.0032001, 0.0080002, 0.0156475, 0.0300769, 0.0691202, 0.1274689, 0.1821678, 0.2347398, 0.2855260, 0.3347805, 0.3829603, 0.4305404, 0.4780113, 0.5260551, 0.5754768, 0.6267557, 0.6802061, 0.7365170, 0.7972134, 0.8647008, 0.9438554, 1.0499246, 1.2416095, 1.4177792, 1.5253288, 1.6291641, 1.7648525, 1.8553114", \
                "0.0000000, 0.0053713, 0.0134282, 0.0262639, 0.0504833, 0.1160164, 0.2139530, 0.3057637, 0.3940043, 0.4792475, 0.5619198, 0.6427883, 0.7226502, 0.8023288, 0.8829690, 0.9659220, 1.0519921, 1.1417072, 1.2362235, 1.3381007, 1.4513765, 1.5842352, 1.7622695, 2.0840073, 2.3797033, 2.5602224, 2.7345070, 2.9622562, 3.1140890", \
                "0.0000000, 0.0090155, 0.0225389, 0.0440832, 0.0847348, 0.1947303, 0.3591142, 0.5132159, 0.6613254, 0.8044037, 0.9431668, 1.0789025, 1.2129485, 1.3466867, 1.4820392, 1.6212734, 1.7657398, 1.9163241, 2.0749670, 2.2459650, 2.4360954, 2.6590950, 2.9579207, 3.4979487, 3.9942663, 4.2972626, 4.5897946, 4.9720653, 5.2269124", \
                "0.0000000, 0.0151323, 0.0378308, 0.0739924, 0.1422249, 0.3268492, 0.6027630, 0.8614183, 1.1100158, 1.3501687, 1.5830786, 1.8109070, 2.0358994, 2.2603752, 2.4875604, 2.7212611, 2.9637439, 3.2164953, 3.4827730, 3.7697882, 4.0889166, 4.4632151, 4.9647855, 5.8712071, 6.7042620, 7.2128327, 7.7038392, 8.3454697, 8.7732233", \
                "0.0000000, 0.0253992, 0.0634980, 0.1241941, 0.2387205, 0.5486071, 1.0117204, 1.4458660, 1.8631299, 2.2662196, 2.6571523, 3.0395557, 3.4171990, 3.7939752, 4.1752992, 4.5675591, 4.9745595, 5.3987955, 5.8457350, 6.3274820, 6.8631299, 7.4913793, 8.3332508, 9.8546537, 11.2529124, 12.1065338, 12.9306743, 14.0076327, 14.7256050");
    }
    normalized_driver_waveform ("ensora_driver_waveform_9_29") {
        driver_waveform_name : "predriver_clkinv_2_fo2_5ff_fall";
        index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.0573722, 1.7747700, 2.9789008, 5.0000000");
        index_2 ("0.0000000, 0.0020000, 0.0050000, 0.0100000, 0.0200000, 0.0500000, 0.1000000, 0.1500000, 0.2000000, 0.2500000, 0.3000000, 0.3500000, 0.4000000, 0.4500000, 0.5000000, 0.5500000, 0.6000000, 0.6500000, 0.7000000, 0.7500000, 0.8000000, 0.8500000, 0.9000000, 0.9500000, 0.9800000, 0.9900000, 0.9950000, 0.9980000, 1.0000000");
        values ("0.0000000, 0.0000894, 0.0002234, 0.0004390, 0.0008407, 0.0018801, 0.0032867, 0.0044724, 0.0055275, 0.0064957, 0.0074020, 0.0082611, 0.0090829, 0.0098747, 0.0106456, 0.0114069, 0.0121711, 0.0129510, 0.0137597, 0.0146126, 0.0155275, 0.0165509, 0.0178151, 0.0197927, 0.0225541, 0.0256405, 0.0430911, 0.0538983, 0.0611031", \
                "0.0000000, 0.0002517, 0.0006293, 0.0012368, 0.0023684, 0.0052967, 0.0092596, 0.0126000, 0.0155724, 0.0183002, 0.0208534, 0.0232737, 0.0255891, 0.0278197, 0.0299914, 0.0321362, 0.0342891, 0.0364866, 0.0387649, 0.0411675, 0.0437451, 0.0466284, 0.0501900, 0.0557613, 0.0635409, 0.0722363, 0.1213994, 0.1518461, 0.1721439", \
                "0.0000000, 0.0007092, 0.0017730, 0.0034844, 0.0066726, 0.0149223, 0.0260867, 0.0354975, 0.0438716, 0.0515567, 0.0587497, 0.0655682, 0.0720914, 0.0783755, 0.0844940, 0.0905364, 0.0966018, 0.1027925, 0.1092111, 0.1159800, 0.1232417, 0.1313647, 0.1413987, 0.1570945, 0.1790118, 0.2035092, 0.3420148, 0.4277914, 0.4849759", \
                "0.0000000, 0.0019980, 0.0049949, 0.0098166, 0.0187984, 0.0420403, 0.0734933, 0.1000061, 0.1235981, 0.1452492, 0.1655139, 0.1847232, 0.2031008, 0.2208051, 0.2380423, 0.2550654, 0.2721533, 0.2895941, 0.3076772, 0.3267470, 0.3472051, 0.3700899, 0.3983584, 0.4425777, 0.5043247, 0.5733404, 0.9635479, 1.2052040, 1.3663081", \
                "0.0000000, 0.0056288, 0.0140720, 0.0276559, 0.0529601, 0.1184388, 0.2070504, 0.2817441, 0.3482089, 0.4092061, 0.4662971, 0.5204150, 0.5721896, 0.6220672, 0.6706292, 0.7185877, 0.7667290, 0.8158645, 0.8668093, 0.9205342, 0.9781699, 1.0426426, 1.1222828, 1.2468602, 1.4208181, 1.6152539, 2.7145733, 3.3953835, 3.8492570", \
                "0.0000000, 0.0094478, 0.0236195, 0.0464197, 0.0888921, 0.1987962, 0.3475284, 0.4728997, 0.5844591, 0.6868411, 0.7826669, 0.8735022, 0.9604044, 1.0441226, 1.1256327, 1.2061296, 1.2869335, 1.3694060, 1.4549156, 1.5450912, 1.6418312, 1.7500468, 1.8837207, 2.0928204, 2.3848040, 2.7111591, 4.5563364, 5.6990575, 6.4608716", \
                "0.0000000, 0.0158579, 0.0396447, 0.0779142, 0.1492030, 0.3336740, 0.5833168, 0.7937490, 0.9809984, 1.1528439, 1.3136847, 1.4661493, 1.6120123, 1.7525310, 1.8893434, 2.0244553, 2.1600823, 2.2985102, 2.4420356, 2.5933930, 2.7557684, 2.9374053, 3.1617732, 3.5127414, 4.0028277, 4.5506057, 7.6476850, 9.5657109, 10.8443948", \
                "0.0000000, 0.0266170, 0.0665425, 0.1307767, 0.2504329, 0.5600622, 0.9790806, 1.3322851, 1.6465778, 1.9350156, 2.2049823, 2.4608897, 2.7057167, 2.9415733, 3.1712090, 3.3979905, 3.6256365, 3.8579838, 4.0988871, 4.3529362, 4.6254786, 4.9303510, 5.3069461, 5.8960362, 6.7186321, 7.6380618, 12.8364210, 16.0557727, 18.2020072", \
                "0.0000000, 0.0446759, 0.1116897, 0.2195050, 0.4203445, 0.9400485, 1.6433589, 2.2362025, 2.7637339, 3.2478685, 3.7010000, 4.1305332, 4.5414682, 4.9373468, 5.3227838, 5.7034301, 6.0855274, 6.4755158, 6.8798650, 7.3062792, 7.7637339, 8.2754534, 8.9075577, 9.8963285, 11.2770323, 12.8202688, 21.5455663, 26.9491564, 30.5515498");
    }

    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_8") {
        area : 13.7632000;
        always_on : "true";
        cell_footprint : "sky130_fd_sc_hd__clkbufkapwr";
        cell_leakage_power : 0.0000647138;
        leakage_power () {
            when : "!A";
            related_pg_pin : "KAPWR";
            value : 0.000103175;
        }
        leakage_power () {
            when : "A";
            related_pg_pin : "KAPWR";
            value : 0.0000262523;
        }
        pg_pin ("KAPWR") {
            pg_type : "backup_power";
            voltage_name : "KAPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            clock : "false";
            capacitance : 0.0030273;
            rise_capacitance : 0.0031641;
            fall_capacitance : 0.0028906;
            driver_waveform_rise : "predriver_clkinv_2_fo2_5ff_rise";
            driver_waveform_fall : "predriver_clkinv_2_fo2_5ff_fall";
            max_transition : 5.0000000;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!KAPWR+VGND)";
            max_capacitance : 0.4478550;
            internal_power () {
                related_pin : "A";
                related_pg_pin : "KAPWR";
                rise_power ("ensora_power_7_7") {
                    index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2 ("0.0005000, 0.0015524, 0.0048198, 0.0149642, 0.0464603, 0.1442480, 0.4478550");
                    values ("0.0191017, 0.0200307, 0.0228735, 0.0315377, 0.0578351, 0.1382529, 0.3870795", \
                            "0.0190912, 0.0200194, 0.0228606, 0.0315190, 0.0578275, 0.1382645, 0.3870849", \
                            "0.0190604, 0.0199858, 0.0228156, 0.0314402, 0.0577314, 0.1382313, 0.3870734", \
                            "0.0189431, 0.0198606, 0.0226706, 0.0312507, 0.0574803, 0.1380714, 0.3870143", \
                            "0.0187548, 0.0196649, 0.0224551, 0.0309911, 0.0571469, 0.1377369, 0.3868163", \
                            "0.0184950, 0.0193974, 0.0221710, 0.0306716, 0.0568039, 0.1373669, 0.3865420", \
                            "0.0182316, 0.0191285, 0.0218874, 0.0303557, 0.0564070, 0.1368821, 0.3860607");
                }
                fall_power ("ensora_power_7_7") {
                    index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2 ("0.0005000, 0.0015524, 0.0048198, 0.0149642, 0.0464603, 0.1442480, 0.4478550");
                    values ("0.0236921, 0.0229069, 0.0204264, 0.0125147, -0.0127747, -0.0925781, -0.3411853", \
                            "0.0236495, 0.0228640, 0.0203818, 0.0124716, -0.0128061, -0.0926034, -0.3412160", \
                            "0.0235620, 0.0227734, 0.0202844, 0.0123663, -0.0128911, -0.0926604, -0.3412762", \
                            "0.0234368, 0.0226471, 0.0201519, 0.0122163, -0.0130504, -0.0927702, -0.3413735", \
                            "0.0232642, 0.0224670, 0.0199515, 0.0119691, -0.0133274, -0.0929651, -0.3414904", \
                            "0.0230348, 0.0222287, 0.0196906, 0.0116606, -0.0136872, -0.0932701, -0.3416447", \
                            "0.0227757, 0.0219623, 0.0194059, 0.0113359, -0.0140768, -0.0936734, -0.3419124");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("ensora_del_7_7") {
                    index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2 ("0.0005000, 0.0015524, 0.0048198, 0.0149642, 0.0464603, 0.1442480, 0.4478550");
                    values ("0.3082040, 0.3168636, 0.3425655, 0.4174907, 0.6386678, 1.3104880, 3.3870880", \
                            "0.3224973, 0.3311497, 0.3568375, 0.4317145, 0.6529770, 1.3249400, 3.4014920", \
                            "0.3630340, 0.3716609, 0.3972557, 0.4718534, 0.6929032, 1.3653270, 3.4420360", \
                            "0.4763162, 0.4849267, 0.5104460, 0.5848005, 0.8055655, 1.4786860, 3.5561620", \
                            "0.7503553, 0.7591797, 0.7851662, 0.8600085, 1.0805050, 1.7531860, 3.8314200", \
                            "1.3732740, 1.3826410, 1.4098760, 1.4864100, 1.7075190, 2.3796220, 4.4568670", \
                            "2.8046310, 2.8153710, 2.8458430, 2.9274000, 3.1508810, 3.8207900, 5.8953590");
                }
                rise_transition ("ensora_del_7_7") {
                    index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2 ("0.0005000, 0.0015524, 0.0048198, 0.0149642, 0.0464603, 0.1442480, 0.4478550");
                    values ("0.1042070, 0.1136695, 0.1431348, 0.2354224, 0.5254113, 1.4295360, 4.2374660", \
                            "0.1042228, 0.1136806, 0.1431441, 0.2354221, 0.5254135, 1.4295380, 4.2374670", \
                            "0.1042159, 0.1136878, 0.1431553, 0.2354379, 0.5254102, 1.4295480, 4.2374720", \
                            "0.1045403, 0.1139780, 0.1433977, 0.2355625, 0.5254392, 1.4295730, 4.2374720", \
                            "0.1101083, 0.1193899, 0.1483101, 0.2391640, 0.5269763, 1.4297520, 4.2374730", \
                            "0.1244603, 0.1334483, 0.1614972, 0.2499559, 0.5342247, 1.4335500, 4.2380630", \
                            "0.1663921, 0.1744049, 0.1997545, 0.2816828, 0.5542246, 1.4446040, 4.2436910");
                }
                cell_fall ("ensora_del_7_7") {
                    index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2 ("0.0005000, 0.0015524, 0.0048198, 0.0149642, 0.0464603, 0.1442480, 0.4478550");
                    values ("0.6807493, 0.6865973, 0.7025217, 0.7406469, 0.8222487, 1.0066790, 1.5169730", \
                            "0.6987399, 0.7045866, 0.7205239, 0.7586951, 0.8403847, 1.0248570, 1.5350740", \
                            "0.7507418, 0.7565681, 0.7724587, 0.8105898, 0.8923783, 1.0769450, 1.5872060", \
                            "0.8959320, 0.9018693, 0.9180282, 0.9566567, 1.0390890, 1.2241700, 1.7342610", \
                            "1.2516600, 1.2577870, 1.2744540, 1.3142360, 1.3986200, 1.5856730, 2.0962030", \
                            "2.2026640, 2.2092750, 2.2271800, 2.2695140, 2.3577790, 2.5476790, 3.0582490", \
                            "4.5755650, 4.5842680, 4.6074670, 4.6607690, 4.7670070, 4.9740620, 5.4870710");
                }
                fall_transition ("ensora_del_7_7") {
                    index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2 ("0.0005000, 0.0015524, 0.0048198, 0.0149642, 0.0464603, 0.1442480, 0.4478550");
                    values ("0.1223491, 0.1250861, 0.1330674, 0.1548303, 0.2145319, 0.4049517, 1.0567010", \
                            "0.1223637, 0.1251096, 0.1330953, 0.1548803, 0.2145684, 0.4049737, 1.0567040", \
                            "0.1224102, 0.1251518, 0.1331735, 0.1550509, 0.2149873, 0.4051872, 1.0567330", \
                            "0.1260410, 0.1287685, 0.1367218, 0.1583808, 0.2176881, 0.4065852, 1.0568740", \
                            "0.1317749, 0.1346084, 0.1428290, 0.1650088, 0.2244516, 0.4112718, 1.0588850", \
                            "0.1458743, 0.1486969, 0.1568971, 0.1789197, 0.2367257, 0.4183908, 1.0608550", \
                            "0.2073349, 0.2101893, 0.2184996, 0.2408282, 0.2969797, 0.4605705, 1.0753360");
                }
            }
        }
    }
}
