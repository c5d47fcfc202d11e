library ("ensora_ss_n40C_1v28") {
    /* Written by Ensora 0.1.0 on 2026-12-17 from ngspice runs at
       ss_n40C_1v28 (models: section ss) of the netlists named below.
       Model set: binned (/opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice, section ss)
       Netlist view: extracted
       Extraction: Magic 8.3.629; Magic ext2spice: device ad/as/pd/ps, every ground and coupling capacitance (cthresh 0), wiring resistance of extresist (tolerance 1) with the capacitances of the plain extraction; LVS by Netgen against the kit's schematic netlist
       Left out by the accuracy gates (ensora/flows/gates.py; report.md and results.json beside this file name the gate and the error): lpflow_inputiso1p_1, lpflow_inputiso0n_1, lpflow_clkinvkapwr_2, lpflow_inputisolatch_1.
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
    power_lut_template ("ensora_power_in_7") {
        variable_1 : "input_transition_time";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("ensora_driver_waveform_7_29") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29");
    }
    normalized_driver_waveform ("ensora_driver_waveform_7_29") {
        driver_waveform_name : "predriver_clkinv_2_fo2_5ff_rise";
        index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
        index_2 ("0.0000000, 0.0020000, 0.0050000, 0.0100000, 0.0200000, 0.0500000, 0.1000000, 0.1500000, 0.2000000, 0.2500000, 0.3000000, 0.3500000, 0.4000000, 0.4500000, 0.5000000, 0.5500000, 0.6000000, 0.6500000, 0.7000000, 0.7500000, 0.8000000, 0.8500000, 0.9000000, 0.9500000, 0.9800000, 0.9900000, 0.9950000, 0.9980000, 1.0000000");
        values ("0.0000000, 0.0000496, 0.0001241, 0.0002442, 0.0004710, 0.0010866, 0.0020102, 0.0028788, 0.0037164, 0.0045274, 0.0053150, 0.0060864, 0.0068504, 0.0076161, 0.0083937, 0.0091887, 0.0100050, 0.0108489, 0.0117317, 0.0126742, 0.0137164, 0.0149391, 0.0166198, 0.0198264, 0.0228126, 0.0245858, 0.0262895, 0.0284883, 0.0299542", \
                "0.0000000, 0.0001399, 0.0003497, 0.0006880, 0.0013269, 0.0030612, 0.0056632, 0.0081102, 0.0104700, 0.0127550, 0.0149737, 0.0171470, 0.0192995, 0.0214566, 0.0236473, 0.0258872, 0.0281868, 0.0305643, 0.0330513, 0.0357067, 0.0386427, 0.0420875, 0.0468224, 0.0558563, 0.0642694, 0.0692647, 0.0740647, 0.0802593, 0.0843889", \
                "0.0000000, 0.0003941, 0.0009852, 0.0019382, 0.0037383, 0.0086243, 0.0159548, 0.0228488, 0.0294969, 0.0359344, 0.0421848, 0.0483078, 0.0543720, 0.0604489, 0.0666207, 0.0729311, 0.0794098, 0.0861078, 0.0931143, 0.1005953, 0.1088670, 0.1185719, 0.1319114, 0.1573624, 0.1810642, 0.1951375, 0.2086604, 0.2261120, 0.2377464", \
                "0.0000000, 0.0011102, 0.0027755, 0.0054604, 0.0105318, 0.0242969, 0.0449490, 0.0643711, 0.0831008, 0.1012369, 0.1188461, 0.1360961, 0.1531805, 0.1703010, 0.1876885, 0.2054667, 0.2237190, 0.2425889, 0.2623281, 0.2834042, 0.3067078, 0.3340491, 0.3716300, 0.4433323, 0.5101068, 0.5497549, 0.5878526, 0.6370185, 0.6697958", \
                "0.0000000, 0.0031277, 0.0078194, 0.0153835, 0.0296709, 0.0684510, 0.1266334, 0.1813507, 0.2341173, 0.2852115, 0.3348214, 0.3834193, 0.4315507, 0.4797836, 0.5287690, 0.5788549, 0.6302764, 0.6834380, 0.7390488, 0.7984258, 0.8640783, 0.9411061, 1.0469816, 1.2489862, 1.4371078, 1.5488074, 1.6561388, 1.7946524, 1.8869948", \
                "0.0000000, 0.0088117, 0.0220292, 0.0433395, 0.0835910, 0.1928450, 0.3567605, 0.5109139, 0.6595715, 0.8035176, 0.9432822, 1.0801955, 1.2157946, 1.3516798, 1.4896849, 1.6307903, 1.7756586, 1.9254291, 2.0820999, 2.2493807, 2.4343415, 2.6513497, 2.9496294, 3.5187309, 4.0487203, 4.3634080, 4.6657896, 5.0560197, 5.3161731", \
                "0.0000000, 0.0248249, 0.0620622, 0.1220988, 0.2354980, 0.5432957, 1.0050894, 1.4393806, 1.8581886, 2.2637231, 2.6574773, 3.0431987, 3.4252173, 3.8080421, 4.1968393, 4.5943709, 5.0025034, 5.4244468, 5.8658301, 6.3371048, 6.8581886, 7.4695587, 8.3098920, 9.9132025, 11.4063239, 12.2928829, 13.1447727, 14.2441549, 14.9770763");
    }
    normalized_driver_waveform ("ensora_driver_waveform_7_29") {
        driver_waveform_name : "predriver_clkinv_2_fo2_5ff_fall";
        index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
        index_2 ("0.0000000, 0.0020000, 0.0050000, 0.0100000, 0.0200000, 0.0500000, 0.1000000, 0.1500000, 0.2000000, 0.2500000, 0.3000000, 0.3500000, 0.4000000, 0.4500000, 0.5000000, 0.5500000, 0.6000000, 0.6500000, 0.7000000, 0.7500000, 0.8000000, 0.8500000, 0.9000000, 0.9500000, 0.9800000, 0.9900000, 0.9950000, 0.9980000, 1.0000000");
        values ("0.0000000, 0.0238807, 0.0597018, 0.0599089, 0.0602957, 0.0613009, 0.0626731, 0.0638353, 0.0648726, 0.0658274, 0.0667226, 0.0675726, 0.0683868, 0.0691742, 0.0699449, 0.0707102, 0.0714815, 0.0722716, 0.0730925, 0.0739542, 0.0748726, 0.0758941, 0.0771516, 0.0790967, 0.0817301, 0.0843884, 0.1004767, 0.1111933, 0.1183377", \
                "0.0000000, 0.0672784, 0.1681960, 0.1687794, 0.1698692, 0.1727011, 0.1765669, 0.1798412, 0.1827636, 0.1854535, 0.1879755, 0.1903702, 0.1926641, 0.1948824, 0.1970538, 0.1992097, 0.2013828, 0.2036087, 0.2059213, 0.2083489, 0.2109363, 0.2138141, 0.2173570, 0.2228368, 0.2302558, 0.2377450, 0.2830699, 0.3132615, 0.3333893", \
                "0.0000000, 0.1895415, 0.4738537, 0.4754972, 0.4785675, 0.4865457, 0.4974367, 0.5066613, 0.5148943, 0.5224727, 0.5295777, 0.5363244, 0.5427867, 0.5490363, 0.5551536, 0.5612275, 0.5673498, 0.5736206, 0.5801357, 0.5869752, 0.5942644, 0.6023719, 0.6123532, 0.6277914, 0.6486928, 0.6697917, 0.7974843, 0.8825423, 0.9392476", \
                "0.0000000, 0.5339895, 1.3349737, 1.3396041, 1.3482538, 1.3707306, 1.4014136, 1.4274018, 1.4505961, 1.4719465, 1.4919633, 1.5109705, 1.5291767, 1.5467835, 1.5640176, 1.5811294, 1.5983774, 1.6160440, 1.6343990, 1.6536676, 1.6742031, 1.6970443, 1.7251643, 1.7686578, 1.8275428, 1.8869841, 2.2467286, 2.4863598, 2.6461140", \
                "0.0000000, 1.5043918, 3.7609795, 3.7740246, 3.7983933, 3.8617165, 3.9481586, 4.0213743, 4.0867191, 4.1468689, 4.2032616, 4.2568099, 4.3081016, 4.3577048, 4.4062579, 4.4544663, 4.5030587, 4.5528303, 4.6045412, 4.6588261, 4.7166801, 4.7810298, 4.8602514, 4.9827842, 5.1486791, 5.3161411, 6.3296380, 7.0047437, 7.4548142", \
                "0.0000000, 4.2382774, 10.5956935, 10.6324450, 10.7010980, 10.8794966, 11.1230274, 11.3292956, 11.5133896, 11.6828479, 11.8417212, 11.9925814, 12.1370839, 12.2768293, 12.4136167, 12.5494328, 12.6863305, 12.8265505, 12.9722341, 13.1251693, 13.2881596, 13.4694500, 13.6926387, 14.0378466, 14.5052173, 14.9770029, 17.8322971, 19.7342518, 21.0022217", \
                "0.0000000, 11.9403568, 29.8508919, 29.9544306, 30.1478446, 30.6504410, 31.3365320, 31.9176446, 32.4362864, 32.9136955, 33.3612840, 33.7862973, 34.1933995, 34.5870995, 34.9724660, 35.3550960, 35.7407734, 36.1358106, 36.5462400, 36.9770992, 37.4362864, 37.9470299, 38.5758119, 39.5483545, 40.8650621, 42.1942079, 50.2383325, 55.5966458, 59.1688548");
    }

    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_4") {
        area : 13.7632000;
        is_isolation_cell : "true";
        cell_footprint : "sky130_fd_sc_hd__isobufsrc";
        dont_use : true;
        cell_leakage_power : 0.0000148938;
        leakage_power () {
            when : "!A&!SLEEP";
            related_pg_pin : "VPWR";
            value : 0.0000237437;
        }
        leakage_power () {
            when : "!A&SLEEP";
            related_pg_pin : "VPWR";
            value : 0.0000234778;
        }
        leakage_power () {
            when : "A&!SLEEP";
            related_pg_pin : "VPWR";
            value : 0.00000590548;
        }
        leakage_power () {
            when : "A&SLEEP";
            related_pg_pin : "VPWR";
            value : 0.00000644819;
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
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_data_pin : "true";
            clock : "false";
            capacitance : 0.0019922;
            rise_capacitance : 0.0020313;
            fall_capacitance : 0.0019531;
            driver_waveform_rise : "predriver_clkinv_2_fo2_5ff_rise";
            driver_waveform_fall : "predriver_clkinv_2_fo2_5ff_fall";
            max_transition : 5.0000000;
            internal_power () {
                when : "SLEEP";
                related_pg_pin : "VPWR";
                rise_power ("ensora_power_in_7") {
                    index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    values ("0.00426947, 0.00425802, 0.00423489, 0.00419032, 0.00411501, 0.00401298, 0.00391123");
                }
                fall_power ("ensora_power_in_7") {
                    index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    values ("0.0104657, 0.0104301, 0.0103846, 0.0103382, 0.0102979, 0.0102511, 0.0101935");
                }
            }
        }
        pin ("SLEEP") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_enable_pin : "true";
            clock : "false";
            capacitance : 0.0073438;
            rise_capacitance : 0.0075000;
            fall_capacitance : 0.0071875;
            driver_waveform_rise : "predriver_clkinv_2_fo2_5ff_rise";
            driver_waveform_fall : "predriver_clkinv_2_fo2_5ff_fall";
            max_transition : 5.0000000;
            internal_power () {
                when : "!A";
                related_pg_pin : "VPWR";
                rise_power ("ensora_power_in_7") {
                    index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    values ("-0.00659398, -0.00660335, -0.00662783, -0.00666488, -0.00670118, -0.00673134, -0.00675489");
                }
                fall_power ("ensora_power_in_7") {
                    index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    values ("0.00658548, 0.00659063, 0.00661789, 0.00666053, 0.00670034, 0.00673105, 0.00675546");
                }
            }
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR+VGND)";
            max_capacitance : 0.1007180;
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("ensora_power_7_7") {
                    index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2 ("0.0005000, 0.0012106, 0.0029310, 0.0070964, 0.0171815, 0.0415991, 0.1007180");
                    values ("0.0154931, 0.0161138, 0.0176064, 0.0211813, 0.0296946, 0.0499368, 0.0984975", \
                            "0.0154764, 0.0160954, 0.0175844, 0.0211519, 0.0296607, 0.0499218, 0.0985000", \
                            "0.0154374, 0.0160529, 0.0175325, 0.0210781, 0.0295575, 0.0498251, 0.0984554", \
                            "0.0153474, 0.0159581, 0.0174277, 0.0209542, 0.0294043, 0.0496609, 0.0983415", \
                            "0.0152261, 0.0158322, 0.0172919, 0.0207982, 0.0292147, 0.0494375, 0.0981323", \
                            "0.0150560, 0.0156581, 0.0171089, 0.0205981, 0.0289861, 0.0491754, 0.0978489", \
                            "0.0148730, 0.0154718, 0.0169157, 0.0203917, 0.0287557, 0.0489067, 0.0975356");
                }
                fall_power ("ensora_power_7_7") {
                    index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2 ("0.0005000, 0.0012106, 0.0029310, 0.0070964, 0.0171815, 0.0415991, 0.1007180");
                    values ("0.0146941, 0.0141674, 0.0128743, 0.00966891, 0.00167285, -0.0181170, -0.0664314", \
                            "0.0146550, 0.0141287, 0.0128366, 0.00963368, 0.00164404, -0.0181411, -0.0664552", \
                            "0.0145936, 0.0140658, 0.0127725, 0.00956989, 0.00158723, -0.0181874, -0.0664988", \
                            "0.0145097, 0.0139806, 0.0126837, 0.00947831, 0.00150200, -0.0182565, -0.0665601", \
                            "0.0144078, 0.0138735, 0.0125653, 0.00934191, 0.00136035, -0.0183696, -0.0666351", \
                            "0.0142484, 0.0137058, 0.0123803, 0.00912750, 0.00112264, -0.0185693, -0.0667558", \
                            "0.0140639, 0.0135136, 0.0121716, 0.00888751, 0.000840379, -0.0188615, -0.0669749");
                }
            }
            internal_power () {
                related_pin : "SLEEP";
                related_pg_pin : "VPWR";
                rise_power ("ensora_power_7_7") {
                    index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2 ("0.0005000, 0.0012106, 0.0029310, 0.0070964, 0.0171815, 0.0415991, 0.1007180");
                    values ("0.0182056, 0.0188299, 0.0203162, 0.0238378, 0.0322196, 0.0523349, 0.1008636", \
                            "0.0179945, 0.0186179, 0.0201104, 0.0236584, 0.0320963, 0.0522622, 0.1008219", \
                            "0.0178405, 0.0184513, 0.0199245, 0.0234565, 0.0319081, 0.0521337, 0.1007492", \
                            "0.0177661, 0.0183678, 0.0198189, 0.0233134, 0.0317188, 0.0519386, 0.1006155", \
                            "0.0177498, 0.0183452, 0.0197826, 0.0232484, 0.0316029, 0.0517562, 0.1004100", \
                            "0.0177534, 0.0183456, 0.0197765, 0.0232286, 0.0315541, 0.0516522, 0.1002249", \
                            "0.0177483, 0.0183391, 0.0197666, 0.0232124, 0.0315265, 0.0516006, 0.1001258");
                }
                fall_power ("ensora_power_7_7") {
                    index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2 ("0.0005000, 0.0012106, 0.0029310, 0.0070964, 0.0171815, 0.0415991, 0.1007180");
                    values ("-0.000555738, -0.00112471, -0.00250574, -0.00586306, -0.0140334, -0.0339088, -0.0821885", \
                            "-0.000619149, -0.00118744, -0.00256115, -0.00591515, -0.0140844, -0.0339544, -0.0822314", \
                            "-0.000672422, -0.00123939, -0.00262194, -0.00597486, -0.0141557, -0.0340278, -0.0823120", \
                            "-0.000800410, -0.00136608, -0.00274010, -0.00608327, -0.0142406, -0.0341106, -0.0823809", \
                            "-0.000958285, -0.00152384, -0.00289298, -0.00622750, -0.0143634, -0.0342051, -0.0824584", \
                            "-0.00113379, -0.00170014, -0.00307425, -0.00641036, -0.0145331, -0.0343335, -0.0825452", \
                            "-0.00123981, -0.00181069, -0.00319423, -0.00655019, -0.0147004, -0.0345133, -0.0826893");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("ensora_del_7_7") {
                    index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2 ("0.0005000, 0.0012106, 0.0029310, 0.0070964, 0.0171815, 0.0415991, 0.1007180");
                    values ("0.4952818, 0.5221607, 0.5865811, 0.7402032, 1.1048720, 1.9709990, 4.0482780", \
                            "0.5103860, 0.5372092, 0.6014908, 0.7548242, 1.1193190, 1.9861990, 4.0641780", \
                            "0.5527328, 0.5794073, 0.6433198, 0.7958167, 1.1592540, 2.0266290, 4.1066530", \
                            "0.6681845, 0.6946784, 0.7582043, 0.9099124, 1.2720360, 2.1386950, 4.2208190", \
                            "0.9410527, 0.9673437, 1.0304470, 1.1812650, 1.5419020, 2.4071730, 4.4897740", \
                            "1.5675470, 1.5936800, 1.6564320, 1.8066030, 2.1660430, 3.0294940, 5.1104920", \
                            "3.0182930, 3.0443020, 3.1067060, 3.2560580, 3.6139150, 4.4749520, 6.5532940");
                }
                rise_transition ("ensora_del_7_7") {
                    index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2 ("0.0005000, 0.0012106, 0.0029310, 0.0070964, 0.0171815, 0.0415991, 0.1007180");
                    values ("0.3019945, 0.3341779, 0.4120854, 0.6006869, 1.0573270, 2.1629370, 4.8397050", \
                            "0.3020038, 0.3341848, 0.4120897, 0.6006920, 1.0573300, 2.1629360, 4.8397050", \
                            "0.3019993, 0.3341792, 0.4120929, 0.6006950, 1.0573370, 2.1629410, 4.8397050", \
                            "0.3019705, 0.3341585, 0.4120792, 0.6006935, 1.0573380, 2.1629470, 4.8397100", \
                            "0.3030792, 0.3351835, 0.4129226, 0.6012275, 1.0575010, 2.1629450, 4.8397090", \
                            "0.3067717, 0.3387965, 0.4163984, 0.6044282, 1.0600330, 2.1641310, 4.8398970", \
                            "0.3181241, 0.3494573, 0.4258163, 0.6122004, 1.0662420, 2.1687430, 4.8424460");
                }
                cell_fall ("ensora_del_7_7") {
                    index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2 ("0.0005000, 0.0012106, 0.0029310, 0.0070964, 0.0171815, 0.0415991, 0.1007180");
                    values ("0.9767325, 0.9838674, 0.9993218, 1.0298990, 1.0847330, 1.1780190, 1.3427250", \
                            "0.9933162, 1.0004820, 1.0160010, 1.0466810, 1.1016040, 1.1949420, 1.3596710", \
                            "1.0419180, 1.0490780, 1.0645980, 1.0953120, 1.1503330, 1.2437700, 1.4085710", \
                            "1.1850840, 1.1922190, 1.2076940, 1.2383740, 1.2933850, 1.3868310, 1.5516690", \
                            "1.5493550, 1.5567990, 1.5729350, 1.6048950, 1.6620640, 1.7582160, 1.9255420", \
                            "2.5079870, 2.5157240, 2.5324750, 2.5655700, 2.6244940, 2.7229140, 2.8923390", \
                            "4.9704700, 4.9803090, 5.0014820, 5.0428180, 5.1149760, 5.2310520, 5.4174450");
                }
                fall_transition ("ensora_del_7_7") {
                    index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2 ("0.0005000, 0.0012106, 0.0029310, 0.0070964, 0.0171815, 0.0415991, 0.1007180");
                    values ("0.1627676, 0.1655657, 0.1720068, 0.1861623, 0.2158209, 0.2784528, 0.4238473", \
                            "0.1627785, 0.1655774, 0.1720283, 0.1861794, 0.2158356, 0.2784715, 0.4238647", \
                            "0.1628230, 0.1656298, 0.1720835, 0.1862495, 0.2159602, 0.2787921, 0.4241322", \
                            "0.1632540, 0.1660409, 0.1724691, 0.1865671, 0.2161317, 0.2789026, 0.4244706", \
                            "0.1728870, 0.1757601, 0.1823470, 0.1966709, 0.2262971, 0.2884003, 0.4318387", \
                            "0.1821599, 0.1850007, 0.1914898, 0.2055811, 0.2346150, 0.2954976, 0.4376415", \
                            "0.2431450, 0.2462633, 0.2533242, 0.2683505, 0.2981822, 0.3564083, 0.4861025");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("ensora_del_7_7") {
                    index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2 ("0.0005000, 0.0012106, 0.0029310, 0.0070964, 0.0171815, 0.0415991, 0.1007180");
                    values ("0.4350744, 0.4619836, 0.5259761, 0.6773920, 1.0371090, 1.8990100, 3.9763260", \
                            "0.4457065, 0.4726003, 0.5368892, 0.6895298, 1.0514250, 1.9153780, 3.9940200", \
                            "0.4886113, 0.5151015, 0.5787064, 0.7307785, 1.0934620, 1.9598250, 4.0408900", \
                            "0.6123775, 0.6392082, 0.7036128, 0.8572492, 1.2208570, 2.0875350, 4.1712070", \
                            "0.9418605, 0.9689661, 1.0339370, 1.1894650, 1.5609410, 2.4434920, 4.5320000", \
                            "1.7875960, 1.8197560, 1.8955820, 2.0696500, 2.4593030, 3.3592810, 5.5006930", \
                            "3.9072660, 3.9548120, 4.0642050, 4.3036790, 4.7951760, 5.8221980, 8.0348630");
                }
                rise_transition ("ensora_del_7_7") {
                    index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2 ("0.0005000, 0.0012106, 0.0029310, 0.0070964, 0.0171815, 0.0415991, 0.1007180");
                    values ("0.3021597, 0.3342982, 0.4121428, 0.6006981, 1.0573270, 2.1629370, 4.8397050", \
                            "0.3021584, 0.3343011, 0.4121462, 0.6007024, 1.0573300, 2.1629360, 4.8397050", \
                            "0.3029766, 0.3349441, 0.4124439, 0.6007339, 1.0573390, 2.1629440, 4.8397060", \
                            "0.3101355, 0.3426931, 0.4212104, 0.6093896, 1.0623130, 2.1631730, 4.8397100", \
                            "0.3187131, 0.3513683, 0.4305611, 0.6224984, 1.0865900, 2.1895950, 4.8470370", \
                            "0.3747601, 0.4090741, 0.4901485, 0.6805117, 1.1313070, 2.2425980, 4.9340940", \
                            "0.5444871, 0.5874104, 0.6858275, 0.8990033, 1.3710940, 2.4433830, 5.0741010");
                }
                cell_fall ("ensora_del_7_7") {
                    index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2 ("0.0005000, 0.0012106, 0.0029310, 0.0070964, 0.0171815, 0.0415991, 0.1007180");
                    values ("0.0324727, 0.0344869, 0.0391659, 0.0497664, 0.0735861, 0.1282832, 0.2577200", \
                            "0.0483708, 0.0503322, 0.0548888, 0.0652717, 0.0888997, 0.1435144, 0.2729224", \
                            "0.0860338, 0.0884889, 0.0940124, 0.1061107, 0.1313593, 0.1863116, 0.3156068", \
                            "0.1697962, 0.1732233, 0.1809439, 0.1974765, 0.2321373, 0.2999923, 0.4360288", \
                            "0.3602805, 0.3661052, 0.3791706, 0.4064582, 0.4593646, 0.5566257, 0.7390218", \
                            "0.7913802, 0.8028486, 0.8284527, 0.8812756, 0.9789813, 1.1456280, 1.4203870", \
                            "1.7601790, 1.7854550, 1.8414970, 1.9554080, 2.1597700, 2.4891000, 2.9842120");
                }
                fall_transition ("ensora_del_7_7") {
                    index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2 ("0.0005000, 0.0012106, 0.0029310, 0.0070964, 0.0171815, 0.0415991, 0.1007180");
                    values ("0.0251915, 0.0273439, 0.0325021, 0.0447001, 0.0735775, 0.1430811, 0.3119936", \
                            "0.0262359, 0.0282593, 0.0331321, 0.0447722, 0.0733612, 0.1429970, 0.3119918", \
                            "0.0340172, 0.0361722, 0.0410454, 0.0520430, 0.0781077, 0.1444811, 0.3121079", \
                            "0.0485824, 0.0513649, 0.0579453, 0.0727637, 0.1037441, 0.1690784, 0.3229917", \
                            "0.0841760, 0.0883984, 0.0977030, 0.1179933, 0.1579801, 0.2406814, 0.4056507", \
                            "0.1709852, 0.1788238, 0.1959183, 0.2297972, 0.2919717, 0.3995869, 0.6010338", \
                            "0.3906254, 0.4073506, 0.4428458, 0.5095830, 0.6209296, 0.7894748, 1.0603230");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_8") {
        area : 13.7632000;
        always_on : "true";
        cell_footprint : "sky130_fd_sc_hd__clkbufkapwr";
        cell_leakage_power : 0.0000300252;
        leakage_power () {
            when : "!A";
            related_pg_pin : "KAPWR";
            value : 0.0000473064;
        }
        leakage_power () {
            when : "A";
            related_pg_pin : "KAPWR";
            value : 0.0000127440;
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
            capacitance : 0.0033496;
            rise_capacitance : 0.0035352;
            fall_capacitance : 0.0031641;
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
                    values ("0.0208330, 0.0217620, 0.0246024, 0.0332577, 0.0595519, 0.1399710, 0.3887938", \
                            "0.0208231, 0.0217514, 0.0245910, 0.0332420, 0.0595469, 0.1399863, 0.3888015", \
                            "0.0207975, 0.0217243, 0.0245555, 0.0331775, 0.0594612, 0.1399599, 0.3887956", \
                            "0.0206888, 0.0216078, 0.0244194, 0.0330015, 0.0592556, 0.1398340, 0.3887632", \
                            "0.0205039, 0.0214158, 0.0242105, 0.0327500, 0.0589242, 0.1395142, 0.3885815", \
                            "0.0202316, 0.0211362, 0.0239129, 0.0324168, 0.0585204, 0.1390512, 0.3882127", \
                            "0.0199426, 0.0208411, 0.0236036, 0.0320780, 0.0581416, 0.1386132, 0.3877789");
                }
                fall_power ("ensora_power_7_7") {
                    index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2 ("0.0005000, 0.0015524, 0.0048198, 0.0149642, 0.0464603, 0.1442480, 0.4478550");
                    values ("0.0243839, 0.0236084, 0.0211514, 0.0132889, -0.0119149, -0.0916470, -0.3402233", \
                            "0.0243480, 0.0235723, 0.0211139, 0.0132541, -0.0119396, -0.0916654, -0.3402477", \
                            "0.0242819, 0.0235033, 0.0210385, 0.0131690, -0.0120061, -0.0917077, -0.3402927", \
                            "0.0241680, 0.0233883, 0.0209184, 0.0130358, -0.0121387, -0.0917925, -0.3403701", \
                            "0.0240121, 0.0232257, 0.0207368, 0.0128075, -0.0124077, -0.0919812, -0.3404836", \
                            "0.0237753, 0.0229791, 0.0204654, 0.0124796, -0.0127935, -0.0922970, -0.3406391", \
                            "0.0234973, 0.0226923, 0.0201561, 0.0121273, -0.0132168, -0.0927280, -0.3409103");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("ensora_del_7_7") {
                    index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2 ("0.0005000, 0.0015524, 0.0048198, 0.0149642, 0.0464603, 0.1442480, 0.4478550");
                    values ("0.3584082, 0.3680671, 0.3965795, 0.4791417, 0.7222514, 1.4604940, 3.7422320", \
                            "0.3737605, 0.3834135, 0.4119161, 0.4944366, 0.7376353, 1.4760410, 3.7577190", \
                            "0.4172296, 0.4268662, 0.4552975, 0.5375647, 0.7805369, 1.5194140, 3.8012490", \
                            "0.5393075, 0.5489075, 0.5772264, 0.6592337, 0.9019757, 1.6415030, 3.9240910", \
                            "0.8432448, 0.8530949, 0.8819446, 0.9644287, 1.2067010, 1.9458850, 4.2294300", \
                            "1.5322090, 1.5426640, 1.5729320, 1.6574820, 1.9007010, 2.6392330, 4.9218450", \
                            "3.1341590, 3.1461220, 3.1799570, 3.2700410, 3.5160780, 4.2533600, 6.5341250");
                }
                rise_transition ("ensora_del_7_7") {
                    index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2 ("0.0005000, 0.0015524, 0.0048198, 0.0149642, 0.0464603, 0.1442480, 0.4478550");
                    values ("0.1125069, 0.1228765, 0.1552190, 0.2567631, 0.5767778, 1.5756000, 4.6777420", \
                            "0.1125232, 0.1228888, 0.1552277, 0.2567650, 0.5767792, 1.5756020, 4.6777430", \
                            "0.1125192, 0.1228976, 0.1552278, 0.2567697, 0.5767935, 1.5756110, 4.6777470", \
                            "0.1126875, 0.1230386, 0.1553625, 0.2568556, 0.5768055, 1.5756110, 4.6777480", \
                            "0.1178953, 0.1281024, 0.1598757, 0.2599391, 0.5778751, 1.5757300, 4.6777510", \
                            "0.1313044, 0.1413136, 0.1724975, 0.2707297, 0.5849843, 1.5789290, 4.6781400", \
                            "0.1694661, 0.1786036, 0.2073623, 0.2991562, 0.6025110, 1.5889030, 4.6831230");
                }
                cell_fall ("ensora_del_7_7") {
                    index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2 ("0.0005000, 0.0015524, 0.0048198, 0.0149642, 0.0464603, 0.1442480, 0.4478550");
                    values ("0.8399448, 0.8469645, 0.8659203, 0.9107519, 1.0060060, 1.2186120, 1.7935720", \
                            "0.8572694, 0.8642957, 0.8832769, 0.9281624, 1.0234960, 1.2361290, 1.8110050", \
                            "0.9073156, 0.9143185, 0.9332567, 0.9781198, 1.0735800, 1.2863290, 1.8612050", \
                            "1.0510730, 1.0581120, 1.0771190, 1.1220220, 1.2175180, 1.4304420, 2.0052580", \
                            "1.4081460, 1.4154670, 1.4351970, 1.4816970, 1.5795910, 1.7949360, 2.3704850", \
                            "2.3596740, 2.3673880, 2.3881450, 2.4366600, 2.5372950, 2.7546330, 3.3308330", \
                            "4.7744250, 4.7843270, 4.8106840, 4.8708980, 4.9896330, 5.2234360, 5.8039010");
                }
                fall_transition ("ensora_del_7_7") {
                    index_1 ("0.0100000, 0.0281727, 0.0793701, 0.2236070, 0.6299610, 1.7747700, 5.0000000");
                    index_2 ("0.0005000, 0.0015524, 0.0048198, 0.0149642, 0.0464603, 0.1442480, 0.4478550");
                    values ("0.1374027, 0.1406170, 0.1499381, 0.1752973, 0.2448615, 0.4587735, 1.1768060", \
                            "0.1374172, 0.1406313, 0.1499575, 0.1753355, 0.2448895, 0.4587848, 1.1768100", \
                            "0.1374533, 0.1406716, 0.1500228, 0.1755010, 0.2452191, 0.4589644, 1.1768380", \
                            "0.1389276, 0.1421046, 0.1513262, 0.1764753, 0.2460313, 0.4594375, 1.1768950", \
                            "0.1465572, 0.1498536, 0.1593788, 0.1849741, 0.2540846, 0.4649190, 1.1790870", \
                            "0.1573589, 0.1606590, 0.1701450, 0.1953142, 0.2623500, 0.4697508, 1.1812070", \
                            "0.2144162, 0.2180409, 0.2283359, 0.2547499, 0.3188764, 0.5096520, 1.1957320");
                }
            }
        }
    }
}
