/* melt_tt_025C_1v80: written by `melt lib` (make) from MELT's own ngspice runs; thresholds, units and conditions follow the header of the kit's sky130_fd_sc_hd tt_025C_1v80 library */
library ("melt_tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000000, "pf");
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    default_max_transition : 1.5000000000;
    input_threshold_pct_rise : 50.000000000;
    input_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_derate_from_library : 1.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    lu_table_template ("melt_delay_10x11") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }
    lu_table_template ("melt_delay_10x12") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    }
    lu_table_template ("melt_delay_11x12") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
    }
    cell ("melt_inv_1") {
        area : 0.2475;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00214172;
            rise_capacitance : 0.00214227;
            fall_capacitance : 0.00214117;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.183;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("melt_delay_11x12") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.0806686, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2("0.0005, 0.00133726, 0.00218696, 0.00357655, 0.00584907, 0.00956556, 0.0156435, 0.0255833, 0.041839, 0.0684233, 0.111899, 0.183");
                    values( \
                        "0.0101946, 0.0132968, 0.0162623, 0.0209326, 0.0283833, 0.0404066, 0.0599408, 0.0918196, 0.143809, 0.22926, 0.368734, 0.597091", \
                        "0.0137615, 0.0177844, 0.0209009, 0.0256077, 0.0331282, 0.0452332, 0.0648537, 0.09679, 0.148838, 0.233951, 0.373331, 0.601836", \
                        "0.0179046, 0.02424, 0.0292303, 0.0358201, 0.0443875, 0.0565059, 0.0761819, 0.108201, 0.160409, 0.245629, 0.384766, 0.612064", \
                        "0.0200289, 0.0279238, 0.0341728, 0.0424378, 0.0531739, 0.0669928, 0.0866421, 0.118666, 0.170916, 0.256203, 0.395512, 0.623151", \
                        "0.0219991, 0.0317646, 0.0395359, 0.0498626, 0.063306, 0.0805832, 0.102684, 0.134642, 0.186878, 0.272218, 0.411603, 0.639341", \
                        "0.0235239, 0.0355483, 0.0451444, 0.0579618, 0.0747345, 0.0963384, 0.123917, 0.159096, 0.21121, 0.296521, 0.435983, 0.663862", \
                        "0.0241083, 0.0388705, 0.0506681, 0.0664734, 0.0872692, 0.114199, 0.148641, 0.19244, 0.248425, 0.333549, 0.472935, 0.700894", \
                        "0.0229702, 0.041022, 0.0554851, 0.0748949, 0.100522, 0.133899, 0.17681, 0.231441, 0.300744, 0.390102, 0.529195, 0.757096", \
                        "0.0189496, 0.0408546, 0.0585159, 0.0822815, 0.113738, 0.154862, 0.208048, 0.276093, 0.362489, 0.471922, 0.61512, 0.842595", \
                        "0.010305, 0.0365912, 0.0580095, 0.0869898, 0.125496, 0.175969, 0.241521, 0.325889, 0.433476, 0.569792, 0.742372, 0.972995", \
                        "-0.00555664, 0.0255321, 0.0512743, 0.0863891, 0.133317, 0.195086, 0.275559, 0.379598, 0.513057, 0.682808, 0.897663, 1.16968");
                }
                cell_rise ("melt_delay_11x12") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.0806686, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2("0.0005, 0.00133726, 0.00218696, 0.00357655, 0.00584907, 0.00956556, 0.0156435, 0.0255833, 0.041839, 0.0684233, 0.111899, 0.183");
                    values( \
                        "0.0131677, 0.0184245, 0.0235406, 0.0316303, 0.044513, 0.0652351, 0.0988188, 0.153496, 0.242845, 0.389195, 0.628416, 1.01968", \
                        "0.0181743, 0.0232525, 0.028187, 0.0361937, 0.0491104, 0.0699483, 0.10369, 0.158547, 0.247968, 0.393933, 0.632672, 1.02424", \
                        "0.0249694, 0.0331649, 0.0395686, 0.0479222, 0.060596, 0.081339, 0.115123, 0.170116, 0.25974, 0.405973, 0.644744, 1.03514", \
                        "0.0291207, 0.03939, 0.0474078, 0.0579584, 0.0716112, 0.092158, 0.125833, 0.180806, 0.270483, 0.416843, 0.655788, 1.04616", \
                        "0.0338767, 0.0465837, 0.0566199, 0.0698424, 0.0869551, 0.108972, 0.142405, 0.197244, 0.286879, 0.433292, 0.672436, 1.06303", \
                        "0.0395679, 0.0549163, 0.0673119, 0.083823, 0.105266, 0.132714, 0.168028, 0.22255, 0.312003, 0.458354, 0.697568, 1.08845", \
                        "0.046674, 0.0648197, 0.0797911, 0.100108, 0.126848, 0.16123, 0.204923, 0.261528, 0.350551, 0.496649, 0.735779, 1.12676", \
                        "0.0557793, 0.0769893, 0.0947153, 0.119188, 0.152046, 0.194908, 0.249624, 0.318841, 0.409796, 0.555305, 0.794061, 1.18491", \
                        "0.0676768, 0.0923376, 0.113098, 0.142051, 0.181612, 0.234296, 0.302532, 0.389195, 0.498529, 0.645252, 0.883184, 1.27346", \
                        "0.0835794, 0.112085, 0.136278, 0.1702, 0.217021, 0.280513, 0.364497, 0.472647, 0.609492, 0.781893, 1.0197, 1.40884", \
                        "0.105445, 0.138031, 0.166095, 0.20564, 0.260533, 0.335763, 0.437168, 0.570526, 0.741445, 0.957123, 1.22867, 1.61604");
                }
                fall_transition ("melt_delay_11x12") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.0806686, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2("0.0005, 0.00133726, 0.00218696, 0.00357655, 0.00584907, 0.00956556, 0.0156435, 0.0255833, 0.041839, 0.0684233, 0.111899, 0.183");
                    values( \
                        "0.00436886, 0.00788349, 0.0114729, 0.0173499, 0.0269545, 0.042664, 0.0683271, 0.110362, 0.179075, 0.291434, 0.475018, 0.77572", \
                        "0.00676967, 0.00941374, 0.0122929, 0.0175673, 0.026952, 0.0426645, 0.0683417, 0.110367, 0.179055, 0.29136, 0.474995, 0.775723", \
                        "0.0113105, 0.0153948, 0.0186361, 0.0229785, 0.0301589, 0.0437824, 0.068344, 0.110334, 0.179049, 0.29134, 0.475196, 0.775706", \
                        "0.0147973, 0.019874, 0.023839, 0.0291369, 0.036204, 0.0478504, 0.0700777, 0.110372, 0.179059, 0.29135, 0.475088, 0.775704", \
                        "0.019523, 0.0257827, 0.0306859, 0.0371795, 0.0457428, 0.0570895, 0.076229, 0.112819, 0.179081, 0.291421, 0.475039, 0.775549", \
                        "0.0260644, 0.0336791, 0.0396927, 0.0476975, 0.0581893, 0.0718971, 0.0900636, 0.12185, 0.182253, 0.29143, 0.475191, 0.775517", \
                        "0.0352588, 0.0444542, 0.0517475, 0.0615237, 0.0744216, 0.0912107, 0.113053, 0.14224, 0.19514, 0.295271, 0.475147, 0.775436", \
                        "0.0483297, 0.0593655, 0.0681681, 0.0800012, 0.0957276, 0.116351, 0.143073, 0.177739, 0.225033, 0.313276, 0.479351, 0.775618", \
                        "0.0671321, 0.0802345, 0.0908496, 0.105151, 0.124175, 0.149297, 0.182101, 0.224481, 0.279392, 0.356568, 0.504144, 0.780042", \
                        "0.0946596, 0.10984, 0.122536, 0.139804, 0.162804, 0.1932, 0.233168, 0.285195, 0.352245, 0.43917, 0.566548, 0.813317", \
                        "0.135682, 0.152491, 0.167412, 0.188107, 0.215913, 0.252693, 0.301057, 0.364494, 0.446849, 0.552807, 0.690305, 0.902183");
                }
                rise_transition ("melt_delay_11x12") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.0806686, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2("0.0005, 0.00133726, 0.00218696, 0.00357655, 0.00584907, 0.00956556, 0.0156435, 0.0255833, 0.041839, 0.0684233, 0.111899, 0.183");
                    values( \
                        "0.00865134, 0.0155093, 0.0224591, 0.0338173, 0.0523832, 0.082742, 0.132384, 0.213567, 0.346325, 0.563445, 0.918528, 1.49913", \
                        "0.010855, 0.0162113, 0.022507, 0.0338158, 0.0523799, 0.0827362, 0.132381, 0.21357, 0.346337, 0.563457, 0.918528, 1.49921", \
                        "0.0179192, 0.0238903, 0.0282616, 0.0369978, 0.0533375, 0.0827359, 0.132387, 0.213554, 0.346298, 0.563457, 0.918497, 1.4991", \
                        "0.0225665, 0.029963, 0.0357978, 0.0432846, 0.0575277, 0.0842732, 0.132384, 0.213568, 0.346337, 0.563449, 0.918521, 1.49921", \
                        "0.028524, 0.0378192, 0.0449641, 0.0544171, 0.0669998, 0.0904859, 0.134511, 0.213565, 0.346341, 0.563456, 0.918532, 1.49918", \
                        "0.0360583, 0.0477551, 0.0568048, 0.0685343, 0.0837426, 0.10454, 0.143494, 0.216241, 0.346321, 0.563456, 0.918488, 1.49923", \
                        "0.0459477, 0.0602021, 0.0716435, 0.0865697, 0.105548, 0.129851, 0.164141, 0.228925, 0.34943, 0.563456, 0.91851, 1.49923", \
                        "0.0595785, 0.0762699, 0.0902713, 0.109093, 0.133291, 0.163662, 0.202304, 0.259014, 0.366971, 0.566658, 0.918519, 1.49922", \
                        "0.07903, 0.0979562, 0.114443, 0.137406, 0.16792, 0.206654, 0.254897, 0.31617, 0.410471, 0.590431, 0.921436, 1.49913", \
                        "0.107469, 0.128392, 0.14719, 0.174179, 0.211407, 0.260313, 0.321847, 0.398104, 0.49512, 0.652753, 0.952855, 1.50108", \
                        "0.149933, 0.172288, 0.193217, 0.224035, 0.267796, 0.327615, 0.405477, 0.502676, 0.622894, 0.777418, 1.04142, 1.54141");
                }
            }
        }
    }
    cell ("melt_inv_2") {
        area : 0.495;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00428421;
            rise_capacitance : 0.00428492;
            fall_capacitance : 0.0042835;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.366;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("melt_delay_10x12") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2("0.0005, 0.00150103, 0.00260075, 0.00450616, 0.00780758, 0.0135277, 0.0234388, 0.040611, 0.0703645, 0.121917, 0.211238, 0.366");
                    values( \
                        "0.00921239, 0.0111494, 0.0131647, 0.0164884, 0.0220152, 0.0313539, 0.0473402, 0.0748741, 0.122477, 0.205344, 0.348793, 0.597091", \
                        "0.0122335, 0.0151067, 0.0176309, 0.0211278, 0.0267008, 0.0361232, 0.052201, 0.0798439, 0.127561, 0.210133, 0.353374, 0.601836", \
                        "0.0155017, 0.0200211, 0.0239979, 0.0295811, 0.0371872, 0.0473808, 0.0634932, 0.0912135, 0.139048, 0.221713, 0.364741, 0.612064", \
                        "0.0183166, 0.0252498, 0.0313898, 0.0400836, 0.0520093, 0.0679741, 0.0890568, 0.117673, 0.165492, 0.248257, 0.391488, 0.639341", \
                        "0.0189876, 0.0275269, 0.0350861, 0.0458216, 0.0606361, 0.0805688, 0.106921, 0.141491, 0.189864, 0.272556, 0.415845, 0.663862", \
                        "0.0185365, 0.0290198, 0.0383037, 0.0515022, 0.0697781, 0.0945299, 0.127415, 0.170562, 0.226953, 0.309627, 0.452808, 0.700894", \
                        "0.016194, 0.0289672, 0.0403282, 0.0565097, 0.0789611, 0.109501, 0.150346, 0.204152, 0.274433, 0.366271, 0.509108, 0.757096", \
                        "0.0108066, 0.026203, 0.0400078, 0.0597635, 0.0872654, 0.124781, 0.17521, 0.242087, 0.329688, 0.443822, 0.595057, 0.842595", \
                        "0.000680477, 0.0189548, 0.0355701, 0.0595384, 0.0930868, 0.139031, 0.201004, 0.283653, 0.392613, 0.53483, 0.719903, 0.972995", \
                        "-0.0166518, 0.00458248, 0.0243076, 0.0531227, 0.0937973, 0.14986, 0.225789, 0.327447, 0.462285, 0.639258, 0.869757, 1.16968");
                }
                cell_rise ("melt_delay_10x12") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2("0.0005, 0.00150103, 0.00260075, 0.00450616, 0.00780758, 0.0135277, 0.0234388, 0.040611, 0.0703645, 0.121917, 0.211238, 0.366");
                    values( \
                        "0.0115469, 0.014768, 0.018198, 0.0239318, 0.0335038, 0.0496395, 0.0771609, 0.124498, 0.206288, 0.348023, 0.593859, 1.01968", \
                        "0.0161392, 0.0198557, 0.023038, 0.0285698, 0.0380652, 0.0542641, 0.0819369, 0.129446, 0.211369, 0.352964, 0.598233, 1.02418", \
                        "0.0218044, 0.0277243, 0.0328538, 0.0400182, 0.0497423, 0.0657053, 0.0933275, 0.140943, 0.223067, 0.364928, 0.610287, 1.03512", \
                        "0.0290976, 0.03811, 0.0460968, 0.0573239, 0.0725797, 0.0928918, 0.120799, 0.168123, 0.250183, 0.392203, 0.637908, 1.06303", \
                        "0.0339209, 0.0446285, 0.05432, 0.068187, 0.0872526, 0.112691, 0.146147, 0.193561, 0.275357, 0.417272, 0.663002, 1.08845", \
                        "0.0400886, 0.0526122, 0.0641077, 0.0808587, 0.104366, 0.136147, 0.178019, 0.232703, 0.314047, 0.455601, 0.701209, 1.12676", \
                        "0.0481429, 0.0626933, 0.0761518, 0.0959891, 0.124377, 0.163594, 0.215934, 0.284304, 0.37352, 0.514364, 0.759527, 1.18491", \
                        "0.0588769, 0.075691, 0.0913603, 0.114596, 0.148243, 0.195702, 0.260437, 0.345968, 0.45707, 0.604563, 0.848754, 1.27346", \
                        "0.0735557, 0.0927991, 0.110947, 0.138031, 0.177486, 0.233866, 0.312495, 0.418588, 0.557652, 0.737701, 0.985428, 1.40884", \
                        "0.0942638, 0.115894, 0.136719, 0.168124, 0.214159, 0.280387, 0.374114, 0.503563, 0.676554, 0.901943, 1.19338, 1.61604");
                }
                fall_transition ("melt_delay_10x12") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2("0.0005, 0.00150103, 0.00260075, 0.00450616, 0.00780758, 0.0135277, 0.0234388, 0.040611, 0.0703645, 0.121917, 0.211238, 0.366");
                    values( \
                        "0.00344508, 0.00540349, 0.00772796, 0.0117526, 0.018731, 0.0308127, 0.0517652, 0.0880462, 0.150939, 0.259877, 0.448656, 0.77572", \
                        "0.00573654, 0.0076867, 0.00929753, 0.0125315, 0.0188739, 0.0308216, 0.0517623, 0.0880592, 0.150929, 0.259823, 0.448501, 0.775723", \
                        "0.00972239, 0.0126824, 0.01524, 0.0188667, 0.0239224, 0.033353, 0.0522399, 0.0880377, 0.150915, 0.259851, 0.448645, 0.775706", \
                        "0.0171001, 0.0216257, 0.0255443, 0.0310283, 0.0385357, 0.0487684, 0.0634383, 0.0928613, 0.15133, 0.259871, 0.448512, 0.775549", \
                        "0.0231342, 0.0286165, 0.0333901, 0.0401187, 0.0493643, 0.0618586, 0.0787472, 0.104222, 0.15668, 0.259868, 0.448654, 0.775517", \
                        "0.0317483, 0.0383306, 0.0441012, 0.0522624, 0.0635714, 0.0789358, 0.0995288, 0.127282, 0.172358, 0.266029, 0.44866, 0.775436", \
                        "0.0441698, 0.052003, 0.0589448, 0.0687953, 0.0824932, 0.101264, 0.126556, 0.160304, 0.205764, 0.287111, 0.454427, 0.775618", \
                        "0.0623575, 0.0714492, 0.0797307, 0.0916088, 0.108148, 0.130887, 0.161811, 0.203231, 0.258334, 0.334256, 0.481438, 0.780042", \
                        "0.0894515, 0.099533, 0.109231, 0.123424, 0.143436, 0.170925, 0.208402, 0.259088, 0.326678, 0.416613, 0.546863, 0.813317", \
                        "0.130556, 0.140895, 0.151783, 0.168468, 0.192468, 0.225739, 0.271068, 0.332596, 0.415415, 0.52543, 0.672206, 0.902183");
                }
                rise_transition ("melt_delay_10x12") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2("0.0005, 0.00150103, 0.00260075, 0.00450616, 0.00780758, 0.0135277, 0.0234388, 0.040611, 0.0703645, 0.121917, 0.211238, 0.366");
                    values( \
                        "0.00660157, 0.0107047, 0.015207, 0.0229987, 0.0364903, 0.0598577, 0.100335, 0.170456, 0.29197, 0.502483, 0.867239, 1.49913", \
                        "0.00963161, 0.0123131, 0.0159522, 0.0230195, 0.0364891, 0.0598527, 0.10033, 0.17046, 0.29197, 0.502487, 0.867224, 1.49914", \
                        "0.0155942, 0.0199522, 0.0237293, 0.0286416, 0.0392285, 0.0603368, 0.100332, 0.170463, 0.291962, 0.502488, 0.867213, 1.49913", \
                        "0.0249044, 0.0316698, 0.0374701, 0.0454634, 0.0564104, 0.0724135, 0.105504, 0.17084, 0.291973, 0.502438, 0.86724, 1.49918", \
                        "0.031646, 0.0399744, 0.0473126, 0.0574361, 0.0709526, 0.0891165, 0.117628, 0.176632, 0.292062, 0.502471, 0.867201, 1.49923", \
                        "0.0408043, 0.0506249, 0.0596525, 0.0724461, 0.0896272, 0.112087, 0.141821, 0.193308, 0.298592, 0.502493, 0.867212, 1.49923", \
                        "0.0537898, 0.0649622, 0.0756059, 0.0912726, 0.112996, 0.141559, 0.178419, 0.228008, 0.320907, 0.508684, 0.867223, 1.49922", \
                        "0.0726802, 0.0850511, 0.0972007, 0.115635, 0.142262, 0.178474, 0.225286, 0.2854, 0.370052, 0.537513, 0.871821, 1.49913", \
                        "0.100759, 0.113998, 0.127538, 0.148586, 0.180014, 0.224591, 0.284132, 0.360193, 0.457955, 0.605999, 0.907202, 1.50108", \
                        "0.143189, 0.156754, 0.171332, 0.194798, 0.230785, 0.283674, 0.357497, 0.454477, 0.577466, 0.736519, 1.00081, 1.54141");
                }
            }
        }
    }
    cell ("melt_inv_4") {
        area : 0.99;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00856842;
            rise_capacitance : 0.00857;
            fall_capacitance : 0.00856683;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.732;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("melt_delay_11x12") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.0806686, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2("0.0005, 0.00168485, 0.00309282, 0.00567741, 0.0104219, 0.0191311, 0.0351185, 0.064466, 0.118338, 0.217231, 0.398764, 0.732");
                    values( \
                        "0.00870943, 0.00988846, 0.0112346, 0.0135894, 0.017685, 0.0249041, 0.037872, 0.0614544, 0.104599, 0.183952, 0.32954, 0.597091", \
                        "0.0113732, 0.0133032, 0.0152212, 0.0181206, 0.0223315, 0.0296179, 0.0426849, 0.0663762, 0.109623, 0.188841, 0.334026, 0.601836", \
                        "0.0141481, 0.0171841, 0.0202014, 0.02477, 0.0313759, 0.0406139, 0.0539503, 0.0777085, 0.121063, 0.200408, 0.345631, 0.612064", \
                        "0.015368, 0.0191338, 0.022885, 0.0285864, 0.0368625, 0.0484466, 0.0643247, 0.0881665, 0.131533, 0.210941, 0.356408, 0.623151", \
                        "0.016242, 0.0208939, 0.0255268, 0.0325863, 0.0428927, 0.0573878, 0.0772583, 0.104204, 0.147498, 0.226913, 0.372494, 0.639341", \
                        "0.016427, 0.0221633, 0.0278679, 0.0365616, 0.0493018, 0.0673417, 0.0921809, 0.125811, 0.171917, 0.25122, 0.396829, 0.663862", \
                        "0.0153962, 0.0224361, 0.0294374, 0.0401153, 0.0557882, 0.0780871, 0.109008, 0.151004, 0.207509, 0.288324, 0.43379, 0.700894", \
                        "0.0123864, 0.0209354, 0.0294822, 0.0425473, 0.0617692, 0.089192, 0.127449, 0.17976, 0.250227, 0.344781, 0.490099, 0.757096", \
                        "0.00626776, 0.0164971, 0.0268221, 0.0427144, 0.0662014, 0.0998202, 0.146899, 0.211716, 0.29952, 0.417272, 0.576154, 0.842595", \
                        "-0.00461468, 0.00738986, 0.0196956, 0.0388448, 0.0673706, 0.108445, 0.166184, 0.246053, 0.355038, 0.50175, 0.698117, 0.972995", \
                        "-0.0226493, -0.00893151, 0.00545737, 0.028232, 0.0625825, 0.112506, 0.183096, 0.281134, 0.415681, 0.598052, 0.842595, 1.16968");
                }
                cell_rise ("melt_delay_11x12") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.0806686, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2("0.0005, 0.00168485, 0.00309282, 0.00567741, 0.0104219, 0.0191311, 0.0351185, 0.064466, 0.118338, 0.217231, 0.398764, 0.732");
                    values( \
                        "0.0107286, 0.0126593, 0.0149115, 0.0189267, 0.0260049, 0.0385022, 0.0608715, 0.101424, 0.175476, 0.311548, 0.561242, 1.01974", \
                        "0.0149811, 0.0175659, 0.0199867, 0.0237293, 0.0306079, 0.0430724, 0.0655605, 0.106307, 0.180578, 0.316446, 0.566129, 1.02424", \
                        "0.0199971, 0.024025, 0.0279581, 0.0338454, 0.0423231, 0.0546416, 0.0769573, 0.117744, 0.192195, 0.328347, 0.577747, 1.03557", \
                        "0.0229463, 0.0279419, 0.0328606, 0.0402434, 0.0508445, 0.0656338, 0.0878039, 0.12845, 0.202899, 0.33915, 0.588712, 1.04645", \
                        "0.0264222, 0.0324397, 0.0384716, 0.0476493, 0.0609294, 0.0794272, 0.104669, 0.145016, 0.219316, 0.355583, 0.605299, 1.06303", \
                        "0.030788, 0.0378629, 0.045063, 0.0562236, 0.0726787, 0.0958356, 0.127436, 0.170613, 0.244554, 0.380655, 0.630412, 1.08845", \
                        "0.0364525, 0.0446808, 0.0531241, 0.0663852, 0.0863557, 0.115059, 0.154623, 0.207917, 0.283394, 0.419037, 0.668627, 1.12676", \
                        "0.0439461, 0.0534644, 0.0632922, 0.0788312, 0.102569, 0.137485, 0.186643, 0.25337, 0.342625, 0.477951, 0.726978, 1.18491", \
                        "0.0540758, 0.0650023, 0.0763849, 0.0944886, 0.122346, 0.16398, 0.224064, 0.30722, 0.418893, 0.568361, 0.816251, 1.27346", \
                        "0.0681619, 0.0805226, 0.0935968, 0.114588, 0.147092, 0.196071, 0.268076, 0.370318, 0.509837, 0.695911, 0.953128, 1.40884", \
                        "0.088351, 0.102012, 0.116803, 0.140928, 0.178682, 0.235921, 0.320938, 0.44428, 0.616837, 0.849656, 1.15905, 1.61604");
                }
                fall_transition ("melt_delay_11x12") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.0806686, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2("0.0005, 0.00168485, 0.00309282, 0.00567741, 0.0104219, 0.0191311, 0.0351185, 0.064466, 0.118338, 0.217231, 0.398764, 0.732");
                    values( \
                        "0.00301489, 0.00407042, 0.00549947, 0.00822921, 0.0132448, 0.0224472, 0.0393419, 0.0703283, 0.127278, 0.231766, 0.423538, 0.77572", \
                        "0.00515211, 0.00645982, 0.00776549, 0.00967344, 0.0138279, 0.0224523, 0.0393395, 0.0703435, 0.127276, 0.231732, 0.423436, 0.775723", \
                        "0.00880564, 0.0108385, 0.0127989, 0.0157372, 0.0200534, 0.0266289, 0.0407741, 0.0703286, 0.127277, 0.231772, 0.423578, 0.775706", \
                        "0.0116809, 0.0142099, 0.0166542, 0.0202955, 0.0255502, 0.0330834, 0.0452259, 0.0719333, 0.127277, 0.231778, 0.423577, 0.775704", \
                        "0.0157089, 0.0187999, 0.0218042, 0.0263037, 0.0327935, 0.0419469, 0.0548892, 0.0778848, 0.128607, 0.231739, 0.423541, 0.775549", \
                        "0.0214523, 0.0251898, 0.0288317, 0.034316, 0.042292, 0.0535567, 0.0692341, 0.0914047, 0.135998, 0.232423, 0.423596, 0.775517", \
                        "0.0297469, 0.0342089, 0.0385932, 0.0452235, 0.0549119, 0.0687217, 0.0879621, 0.114565, 0.154351, 0.240628, 0.423585, 0.775436", \
                        "0.041863, 0.0470802, 0.0523152, 0.0602948, 0.0719974, 0.088761, 0.112354, 0.14492, 0.189891, 0.264519, 0.430843, 0.775618", \
                        "0.0597893, 0.0656898, 0.0718196, 0.0813601, 0.0954685, 0.115732, 0.144412, 0.184368, 0.239215, 0.315193, 0.460475, 0.780042", \
                        "0.0868316, 0.0930257, 0.0999553, 0.111157, 0.128107, 0.152605, 0.187271, 0.235952, 0.303284, 0.395422, 0.528756, 0.813317", \
                        "0.128161, 0.134086, 0.141374, 0.15404, 0.17404, 0.203557, 0.245538, 0.304445, 0.386678, 0.499662, 0.654529, 0.902183");
                }
                rise_transition ("melt_delay_11x12") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.0806686, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2("0.0005, 0.00168485, 0.00309282, 0.00567741, 0.0104219, 0.0191311, 0.0351185, 0.064466, 0.118338, 0.217231, 0.398764, 0.732");
                    values( \
                        "0.00558178, 0.00800508, 0.0108907, 0.016181, 0.0258808, 0.0436736, 0.0763245, 0.136249, 0.246254, 0.448174, 0.818787, 1.49922", \
                        "0.00917587, 0.0104374, 0.0124529, 0.0167927, 0.025881, 0.0436692, 0.0763161, 0.136244, 0.246252, 0.448173, 0.818795, 1.49922", \
                        "0.0142641, 0.0172255, 0.0201252, 0.0242545, 0.0307397, 0.0454483, 0.0763245, 0.136248, 0.246249, 0.448173, 0.818804, 1.49922", \
                        "0.0180272, 0.0217105, 0.0252701, 0.0305782, 0.0381184, 0.0505562, 0.0783814, 0.136238, 0.246248, 0.448161, 0.818801, 1.49921", \
                        "0.0228463, 0.0274459, 0.0319363, 0.0385818, 0.0480243, 0.0611021, 0.0852213, 0.138134, 0.246247, 0.448171, 0.818816, 1.49918", \
                        "0.0291954, 0.0347285, 0.0403112, 0.0487221, 0.0606445, 0.0770168, 0.100014, 0.146747, 0.247372, 0.448133, 0.818771, 1.49923", \
                        "0.0380211, 0.0443814, 0.0510364, 0.0614188, 0.0765376, 0.0972347, 0.125135, 0.16698, 0.257317, 0.448351, 0.818785, 1.49923", \
                        "0.0507082, 0.0578019, 0.0654299, 0.0777306, 0.0963941, 0.122707, 0.157859, 0.20499, 0.28406, 0.458153, 0.818811, 1.49922", \
                        "0.069388, 0.0770662, 0.0855756, 0.099657, 0.121799, 0.154474, 0.199274, 0.258182, 0.338015, 0.491727, 0.825418, 1.49913", \
                        "0.0973961, 0.105367, 0.114577, 0.130308, 0.155767, 0.19483, 0.250911, 0.326009, 0.424188, 0.565886, 0.86469, 1.50108", \
                        "0.139907, 0.147761, 0.157358, 0.174376, 0.202915, 0.248107, 0.315927, 0.410798, 0.535496, 0.699121, 0.963163, 1.54141");
                }
            }
        }
    }
    cell ("melt_inv_8") {
        area : 1.98;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0171389;
            rise_capacitance : 0.0171416;
            fall_capacitance : 0.0171362;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 1.46;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("melt_delay_10x11") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2("0.0005, 0.00189031, 0.00714657, 0.0138957, 0.0270185, 0.0525343, 0.102147, 0.198613, 0.386179, 0.750881, 1.46");
                    values( \
                        "0.00845449, 0.00915764, 0.0116825, 0.0147077, 0.020271, 0.0307144, 0.0507123, 0.0893953, 0.164518, 0.310818, 0.595486", \
                        "0.0109115, 0.0121428, 0.0158107, 0.0193466, 0.0249396, 0.0354793, 0.0555881, 0.0943612, 0.169457, 0.315292, 0.600232", \
                        "0.013421, 0.0153591, 0.0211298, 0.0267138, 0.0349585, 0.0467371, 0.0668875, 0.105768, 0.181052, 0.326976, 0.610461", \
                        "0.0151259, 0.0180987, 0.0269567, 0.0356085, 0.0485103, 0.066996, 0.0928968, 0.13221, 0.207533, 0.353805, 0.63774", \
                        "0.0150492, 0.0187171, 0.0296278, 0.0402903, 0.0562798, 0.0793469, 0.111719, 0.156673, 0.231857, 0.37811, 0.662249", \
                        "0.013707, 0.0182072, 0.0315973, 0.0446982, 0.064394, 0.0930079, 0.133409, 0.189451, 0.269, 0.41509, 0.699296", \
                        "0.0103403, 0.0157927, 0.0321207, 0.0481634, 0.0723423, 0.107616, 0.157809, 0.227723, 0.324203, 0.471455, 0.755486", \
                        "0.0038478, 0.0103269, 0.0300261, 0.0495674, 0.0791481, 0.122463, 0.184458, 0.271461, 0.391669, 0.557561, 0.840993", \
                        "-0.00741221, 0.00011702, 0.0235412, 0.0471478, 0.083165, 0.136186, 0.212405, 0.320122, 0.469862, 0.675943, 0.971397", \
                        "-0.0257755, -0.017295, 0.010006, 0.0381807, 0.0817393, 0.146392, 0.239784, 0.372471, 0.558334, 0.815012, 1.16798");
                }
                cell_rise ("melt_delay_10x11") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2("0.0005, 0.00189031, 0.00714657, 0.0138957, 0.0270185, 0.0525343, 0.102147, 0.198613, 0.386179, 0.750881, 1.46");
                    values( \
                        "0.010318, 0.0114574, 0.0156693, 0.0208532, 0.0304847, 0.0485367, 0.0829579, 0.149336, 0.278463, 0.529132, 1.01709", \
                        "0.0143536, 0.0160176, 0.0206792, 0.0255755, 0.0350514, 0.0531558, 0.0877615, 0.154384, 0.283301, 0.534247, 1.0219", \
                        "0.0190168, 0.0216148, 0.0291592, 0.03634, 0.0468152, 0.0646062, 0.0991621, 0.165936, 0.29515, 0.545709, 1.0335", \
                        "0.0249897, 0.0288152, 0.0403337, 0.051559, 0.0681166, 0.0916479, 0.126568, 0.193069, 0.322339, 0.573229, 1.06027", \
                        "0.0291195, 0.0335891, 0.0473085, 0.0610393, 0.0816625, 0.111136, 0.152239, 0.218385, 0.347421, 0.598343, 1.0857", \
                        "0.0345218, 0.039703, 0.0557747, 0.0721799, 0.0974307, 0.134199, 0.185617, 0.257394, 0.385888, 0.636558, 1.124", \
                        "0.0417253, 0.0476975, 0.0663853, 0.0856729, 0.115935, 0.161171, 0.225451, 0.314137, 0.444934, 0.694917, 1.18217", \
                        "0.0515509, 0.0583645, 0.0799847, 0.10249, 0.138179, 0.192738, 0.272311, 0.38331, 0.535465, 0.784311, 1.27073", \
                        "0.065348, 0.0729786, 0.0977529, 0.123902, 0.16565, 0.230314, 0.327108, 0.465279, 0.655562, 0.921382, 1.40609", \
                        "0.0853122, 0.093626, 0.121554, 0.151711, 0.200329, 0.276196, 0.391747, 0.561369, 0.799152, 1.12425, 1.6133");
                }
                fall_transition ("melt_delay_10x11") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2("0.0005, 0.00189031, 0.00714657, 0.0138957, 0.0270185, 0.0525343, 0.102147, 0.198613, 0.386179, 0.750881, 1.46");
                    values( \
                        "0.00281041, 0.00339681, 0.00600742, 0.00957188, 0.0165077, 0.0299786, 0.0561893, 0.107167, 0.206261, 0.398945, 0.773629", \
                        "0.00483614, 0.00567523, 0.00811422, 0.0107197, 0.0167873, 0.0299896, 0.0561922, 0.107134, 0.206251, 0.398851, 0.77363", \
                        "0.00830498, 0.00962635, 0.0133971, 0.0169923, 0.02242, 0.0326518, 0.0564931, 0.107156, 0.206265, 0.398894, 0.773623", \
                        "0.0149483, 0.0169545, 0.0227207, 0.0282137, 0.0363278, 0.0481307, 0.0667322, 0.109908, 0.206249, 0.398959, 0.773503", \
                        "0.0205353, 0.0229558, 0.0299461, 0.0366547, 0.0466483, 0.0610874, 0.0818955, 0.119209, 0.207883, 0.398851, 0.773316", \
                        "0.0286669, 0.0315338, 0.039944, 0.0480596, 0.060237, 0.0779862, 0.103319, 0.140063, 0.218183, 0.399131, 0.773316", \
                        "0.0406298, 0.0439312, 0.0539323, 0.0637154, 0.0784406, 0.100096, 0.131208, 0.175333, 0.244919, 0.408381, 0.77344", \
                        "0.0584727, 0.0620943, 0.0737412, 0.0854683, 0.103258, 0.129482, 0.167518, 0.221573, 0.298329, 0.440169, 0.778029", \
                        "0.0855167, 0.0891676, 0.102197, 0.116069, 0.137521, 0.169211, 0.215352, 0.281629, 0.375213, 0.511531, 0.811482", \
                        "0.127001, 0.130299, 0.14386, 0.159777, 0.185352, 0.223692, 0.279478, 0.360129, 0.474964, 0.636775, 0.900531");
                }
                rise_transition ("melt_delay_10x11") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.185946, 0.282311, 0.428616, 0.650743, 0.987985, 1.5");
                    index_2("0.0005, 0.00189031, 0.00714657, 0.0138957, 0.0270185, 0.0525343, 0.102147, 0.198613, 0.386179, 0.750881, 1.46");
                    values( \
                        "0.00507934, 0.00648934, 0.0118743, 0.0187785, 0.0321882, 0.0582476, 0.108894, 0.207392, 0.398881, 0.771153, 1.4951", \
                        "0.00900693, 0.00957501, 0.0132105, 0.0191025, 0.0321887, 0.0582444, 0.108901, 0.207376, 0.398879, 0.771168, 1.49504", \
                        "0.0135401, 0.015455, 0.0210186, 0.0258035, 0.0356682, 0.0588121, 0.108905, 0.207377, 0.398843, 0.771202, 1.49509", \
                        "0.0217381, 0.024687, 0.0333016, 0.04137, 0.05317, 0.0712226, 0.113071, 0.207381, 0.398844, 0.771141, 1.49503", \
                        "0.027895, 0.0313847, 0.0420298, 0.0522643, 0.0670099, 0.0879825, 0.124314, 0.21046, 0.398863, 0.771202, 1.49513", \
                        "0.0365648, 0.0405082, 0.053126, 0.0658809, 0.0846333, 0.110715, 0.147543, 0.223693, 0.399914, 0.771201, 1.49512", \
                        "0.0491209, 0.0534481, 0.0678611, 0.0831531, 0.106639, 0.139832, 0.185125, 0.254426, 0.413332, 0.771167, 1.49515", \
                        "0.0677208, 0.072314, 0.0883319, 0.105986, 0.134357, 0.176255, 0.233676, 0.311935, 0.451539, 0.780289, 1.49504", \
                        "0.0957224, 0.100391, 0.117637, 0.13751, 0.170547, 0.22182, 0.29484, 0.392944, 0.530866, 0.823615, 1.49699", \
                        "0.138364, 0.142821, 0.160575, 0.182346, 0.219817, 0.280306, 0.371063, 0.496141, 0.663431, 0.92678, 1.53768");
                }
            }
        }
    }
}
