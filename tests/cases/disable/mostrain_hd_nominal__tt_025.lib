library ("mostrain_hd_nominal__tt_025") {
    comment : "Written by mostrain liberty from build/tables/hd/nominal/tt_025. Generated; do not edit.";
    /* Three-state arcs. three_state_enable runs from the enable pin at its input threshold to the output crossing its
       output threshold. Before the edge a 1 kohm hold brings the undriven output to the opposite rail
       for 5 ns and then lets it go. three_state_disable runs from the enable pin at its input threshold
       to the output moving 10 % of the swing from its driven level against a 1 Mohm pull resistor to
       the opposite rail; its cell_rise lets go of a low output and its cell_fall of a high one. */
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025";
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    lu_table_template ("delay_13x11_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.035, 0.05314, 0.08068, 0.09941, 0.1225, 0.1509, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
        index_2("0.0005, 0.00201, 0.004031, 0.005708, 0.008084, 0.01285, 0.02044, 0.0325, 0.05168, 0.08219, 0.1307");
    }
    lu_table_template ("delay_17x16_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.01871, 0.035, 0.05314, 0.08068, 0.1225, 0.1675, 0.2291, 0.3134, 0.4286, 0.5862, 0.6856, 0.8018, 0.9379, 1.097, 1.283, 1.5");
        index_2("0.0005, 0.001002, 0.001419, 0.00201, 0.002846, 0.004031, 0.005708, 0.008084, 0.01145, 0.01621, 0.02295, 0.0325, 0.04602, 0.06517, 0.09229, 0.1307");
    }
    lu_table_template ("delay_13x6_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.01871, 0.035, 0.05314, 0.08068, 0.1225, 0.186, 0.2823, 0.4286, 0.5862, 0.8018, 1.097, 1.5");
        index_2("0.0005, 0.00201, 0.008084, 0.01621, 0.0325, 0.1307");
    }
    lu_table_template ("delay_17x17_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.035, 0.05314, 0.08068, 0.1225, 0.1675, 0.2291, 0.3134, 0.4286, 0.5012, 0.5862, 0.6856, 0.8018, 0.9379, 1.097, 1.283, 1.5");
        index_2("0.0005, 0.001002, 0.001419, 0.00201, 0.002846, 0.004031, 0.004797, 0.005708, 0.008084, 0.01145, 0.01621, 0.02295, 0.0325, 0.04602, 0.06517, 0.09229, 0.1307");
    }
    power_lut_template ("energy_13x11_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.035, 0.05314, 0.08068, 0.09941, 0.1225, 0.1509, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
        index_2("0.0005, 0.00201, 0.004031, 0.005708, 0.008084, 0.01285, 0.02044, 0.0325, 0.05168, 0.08219, 0.1307");
    }
    power_lut_template ("energy_17x16_2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.01871, 0.035, 0.05314, 0.08068, 0.1225, 0.1675, 0.2291, 0.3134, 0.4286, 0.5862, 0.6856, 0.8018, 0.9379, 1.097, 1.283, 1.5");
        index_2("0.0005, 0.001002, 0.001419, 0.00201, 0.002846, 0.004031, 0.005708, 0.008084, 0.01145, 0.01621, 0.02295, 0.0325, 0.04602, 0.06517, 0.09229, 0.1307");
    }
    power_lut_template ("energy_13x6_3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.01871, 0.035, 0.05314, 0.08068, 0.1225, 0.186, 0.2823, 0.4286, 0.5862, 0.8018, 1.097, 1.5");
        index_2("0.0005, 0.00201, 0.008084, 0.01621, 0.0325, 0.1307");
    }
    power_lut_template ("energy_17x17_4") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.035, 0.05314, 0.08068, 0.1225, 0.1675, 0.2291, 0.3134, 0.4286, 0.5012, 0.5862, 0.6856, 0.8018, 0.9379, 1.097, 1.283, 1.5");
        index_2("0.0005, 0.001002, 0.001419, 0.00201, 0.002846, 0.004031, 0.004797, 0.005708, 0.008084, 0.01145, 0.01621, 0.02295, 0.0325, 0.04602, 0.06517, 0.09229, 0.1307");
    }
    lu_table_template ("mostrain_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
    }
    normalized_driver_waveform ("mostrain_waveform_template") {
        driver_waveform_name : "mostrain_ramp";
        index_1("0.01, 0.01871, 0.035, 0.05314, 0.08068, 0.09941, 0.1225, 0.1509, 0.1675, 0.186, 0.2291, 0.2823, 0.3134, 0.4286, 0.5012, 0.5862, 0.6507, 0.6856, 0.8018, 0.9379, 0.988, 1.097, 1.283, 1.5");
        index_2("0, 0.5, 1");
        values("0, 0.00833333, 0.0166667", \
               "0, 0.0155917, 0.0311833", \
               "0, 0.0291667, 0.0583333", \
               "0, 0.0442833, 0.0885667", \
               "0, 0.0672333, 0.134467", \
               "0, 0.0828417, 0.165683", \
               "0, 0.102083, 0.204167", \
               "0, 0.12575, 0.2515", \
               "0, 0.139583, 0.279167", \
               "0, 0.155, 0.31", \
               "0, 0.190917, 0.381833", \
               "0, 0.23525, 0.4705", \
               "0, 0.261167, 0.522333", \
               "0, 0.357167, 0.714333", \
               "0, 0.417667, 0.835333", \
               "0, 0.4885, 0.977", \
               "0, 0.54225, 1.0845", \
               "0, 0.571333, 1.14267", \
               "0, 0.668167, 1.33633", \
               "0, 0.781583, 1.56317", \
               "0, 0.823333, 1.64667", \
               "0, 0.914167, 1.82833", \
               "0, 1.06917, 2.13833", \
               "0, 1.25, 2.5");
    }
    cell ("sky130_fd_sc_hd__einvp_2") {
        area : 8.7584;
        driver_waveform_rise : "mostrain_ramp";
        driver_waveform_fall : "mostrain_ramp";
        cell_leakage_power : 0.00281296;
        leakage_power () {
            when : "!A&!TE";
            value : 8.98375e-05;
        }
        leakage_power () {
            when : "!A&TE";
            value : 0.00300377;
        }
        leakage_power () {
            when : "A&!TE";
            value : 0.000152562;
        }
        leakage_power () {
            when : "A&TE";
            value : 0.00800568;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0048246;
            rise_capacitance : 0.00482528;
            fall_capacitance : 0.00482392;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("TE") {
            direction : "input";
            capacitance : 0.00396339;
            rise_capacitance : 0.00396149;
            fall_capacitance : 0.00396529;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Z") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1307;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            three_state : "(!TE)";
            capacitance : 0.00455088;
            rise_capacitance : 0.00482844;
            fall_capacitance : 0.00427332;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_13x11_1") {
                    index_1("0.01, 0.035, 0.05314, 0.08068, 0.09941, 0.1225, 0.1509, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    index_2("0.0005, 0.00201, 0.004031, 0.005708, 0.008084, 0.01285, 0.02044, 0.0325, 0.05168, 0.08219, 0.1307");
                    values("0.0323187, 0.0465812, 0.0643556, 0.0784857, 0.0979942, 0.13633, 0.1965, 0.291496, 0.442086, 0.681311, 1.06144", \
                           "0.0404817, 0.0534641, 0.0707796, 0.0849616, 0.104765, 0.143745, 0.204695, 0.300376, 0.451497, 0.691083, 1.07151", \
                           "0.0481328, 0.06045, 0.0773097, 0.0913054, 0.110976, 0.149945, 0.211054, 0.307016, 0.458396, 0.698303, 1.07886", \
                           "0.0589301, 0.072033, 0.0882766, 0.101992, 0.121414, 0.160156, 0.221271, 0.317364, 0.469091, 0.709183, 1.09005", \
                           "0.0650713, 0.0799869, 0.0960904, 0.109622, 0.128888, 0.167468, 0.228483, 0.324619, 0.476412, 0.716709, 1.09759", \
                           "0.0719961, 0.0885117, 0.106027, 0.119261, 0.138351, 0.176711, 0.23757, 0.333662, 0.485544, 0.725979, 1.10691", \
                           "0.0797532, 0.0981213, 0.117736, 0.131435, 0.150227, 0.188346, 0.24901, 0.34501, 0.496871, 0.737412, 1.11853", \
                           "0.088501, 0.108933, 0.130716, 0.146085, 0.165197, 0.202965, 0.263406, 0.359257, 0.51105, 0.751632, 1.13293", \
                           "0.10947, 0.134751, 0.161641, 0.180547, 0.204066, 0.244036, 0.303783, 0.399074, 0.550645, 0.791115, 1.17256", \
                           "0.136592, 0.167645, 0.200874, 0.224245, 0.253231, 0.302323, 0.366465, 0.460962, 0.611868, 0.852032, 1.23339", \
                           "0.172711, 0.210249, 0.250926, 0.279756, 0.315563, 0.376048, 0.454745, 0.556478, 0.706362, 0.945633, 1.32653", \
                           "0.222122, 0.266885, 0.315886, 0.350952, 0.394896, 0.469624, 0.566683, 0.691246, 0.851685, 1.08968, 1.46949", \
                           "0.291045, 0.343775, 0.40232, 0.444408, 0.497548, 0.588737, 0.708601, 0.862124, 1.05831, 1.31058, 1.68863");
                }
                rise_transition ("delay_13x11_1") {
                    index_1("0.01, 0.035, 0.05314, 0.08068, 0.09941, 0.1225, 0.1509, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    index_2("0.0005, 0.00201, 0.004031, 0.005708, 0.008084, 0.01285, 0.02044, 0.0325, 0.05168, 0.08219, 0.1307");
                    values("0.0302648, 0.0471237, 0.069247, 0.0874637, 0.113168, 0.164522, 0.246202, 0.375891, 0.581957, 0.909764, 1.43089", \
                           "0.0293692, 0.0466039, 0.0690071, 0.0873547, 0.113122, 0.164534, 0.246175, 0.375841, 0.582019, 0.909739, 1.43041", \
                           "0.0310572, 0.0463219, 0.0687185, 0.0871425, 0.113036, 0.164474, 0.246252, 0.375854, 0.581763, 0.909694, 1.43097", \
                           "0.0360836, 0.0493125, 0.069241, 0.0867551, 0.112777, 0.164434, 0.246159, 0.375792, 0.581934, 0.909749, 1.43081", \
                           "0.0404115, 0.052371, 0.0710662, 0.0878226, 0.112576, 0.164418, 0.246181, 0.37589, 0.581884, 0.909743, 1.43088", \
                           "0.0444103, 0.0567918, 0.0742006, 0.0900029, 0.113703, 0.164119, 0.246187, 0.375839, 0.581832, 0.909682, 1.43078", \
                           "0.0477442, 0.0629983, 0.0789666, 0.093791, 0.11625, 0.164531, 0.246071, 0.375774, 0.581923, 0.909705, 1.43083", \
                           "0.0521916, 0.069175, 0.0858757, 0.099617, 0.120707, 0.16673, 0.245793, 0.37585, 0.581975, 0.909825, 1.43041", \
                           "0.0639962, 0.0830592, 0.104149, 0.11915, 0.137428, 0.178204, 0.250631, 0.375621, 0.581944, 0.90981, 1.43047", \
                           "0.0796306, 0.102356, 0.126747, 0.144195, 0.166444, 0.204472, 0.268682, 0.383035, 0.581828, 0.909715, 1.43094", \
                           "0.0994976, 0.127229, 0.156645, 0.177433, 0.203285, 0.248334, 0.309071, 0.410555, 0.593058, 0.909678, 1.43096", \
                           "0.125026, 0.158658, 0.194789, 0.220145, 0.251834, 0.305065, 0.375938, 0.471793, 0.633973, 0.925408, 1.43049", \
                           "0.159207, 0.198831, 0.242737, 0.274105, 0.31292, 0.378384, 0.462764, 0.574186, 0.725583, 0.985008, 1.45224");
                }
                cell_fall ("delay_17x16_2") {
                    index_1("0.01, 0.01871, 0.035, 0.05314, 0.08068, 0.1225, 0.1675, 0.2291, 0.3134, 0.4286, 0.5862, 0.6856, 0.8018, 0.9379, 1.097, 1.283, 1.5");
                    index_2("0.0005, 0.001002, 0.001419, 0.00201, 0.002846, 0.004031, 0.005708, 0.008084, 0.01145, 0.01621, 0.02295, 0.0325, 0.04602, 0.06517, 0.09229, 0.1307");
                    values("0.0157298, 0.017335, 0.018628, 0.0204088, 0.0228578, 0.0262347, 0.0309046, 0.0374225, 0.046562, 0.0594032, 0.0775113, 0.103123, 0.139338, 0.190605, 0.263186, 0.365949", \
                           "0.0184105, 0.0200105, 0.021312, 0.02312, 0.0256132, 0.029053, 0.0337982, 0.0403856, 0.0495867, 0.062484, 0.0806409, 0.106289, 0.142525, 0.19382, 0.266405, 0.369183", \
                           "0.0228811, 0.0249132, 0.026461, 0.0284926, 0.0310114, 0.0344557, 0.0392443, 0.0459016, 0.0551767, 0.068138, 0.0863553, 0.112056, 0.148332, 0.199652, 0.272283, 0.375084", \
                           "0.0260309, 0.0285561, 0.0304737, 0.0329951, 0.0362391, 0.0403582, 0.0454597, 0.0521091, 0.0614142, 0.0744215, 0.0926833, 0.11841, 0.154733, 0.206082, 0.278723, 0.381538", \
                           "0.0291466, 0.032294, 0.0346874, 0.0378414, 0.0418717, 0.0469963, 0.0533972, 0.0613196, 0.0710072, 0.0840193, 0.102306, 0.128063, 0.164404, 0.215796, 0.288464, 0.391317", \
                           "0.0318519, 0.0357786, 0.0387874, 0.0426957, 0.0477437, 0.0541492, 0.0621357, 0.0719832, 0.0840355, 0.0986681, 0.117041, 0.142797, 0.179158, 0.230547, 0.303243, 0.406097", \
                           "0.0332618, 0.0378994, 0.0414174, 0.0460606, 0.0520104, 0.0595668, 0.0690311, 0.0806638, 0.09485, 0.112046, 0.132818, 0.158779, 0.195098, 0.246472, 0.319154, 0.422014", \
                           "0.033676, 0.0391302, 0.0433332, 0.0487815, 0.0558233, 0.0648013, 0.0759104, 0.0896626, 0.10642, 0.126691, 0.151085, 0.180459, 0.217068, 0.268396, 0.341025, 0.443852", \
                           "0.0324984, 0.038957, 0.0438862, 0.0503823, 0.058678, 0.0692176, 0.0823927, 0.0986249, 0.118492, 0.142363, 0.171049, 0.205522, 0.24689, 0.298529, 0.371068, 0.473809", \
                           "0.0288967, 0.036546, 0.0423506, 0.049972, 0.0598211, 0.072243, 0.0877936, 0.107027, 0.130388, 0.158551, 0.192439, 0.232952, 0.281483, 0.339549, 0.412397, 0.514988", \
                           "0.0216626, 0.0306995, 0.0375867, 0.0465436, 0.0581479, 0.0728318, 0.0911524, 0.113894, 0.141391, 0.174723, 0.214791, 0.262532, 0.319399, 0.387501, 0.468827, 0.571566", \
                           "0.0161799, 0.0259573, 0.0334426, 0.0431985, 0.0557532, 0.0717486, 0.0916195, 0.116314, 0.146224, 0.182433, 0.225979, 0.277786, 0.339597, 0.41332, 0.501248, 0.607454", \
                           "0.0091123, 0.0197235, 0.0278283, 0.0384152, 0.0520702, 0.0694472, 0.0911015, 0.117734, 0.150371, 0.18971, 0.236911, 0.293221, 0.360379, 0.440323, 0.535495, 0.64918", \
                           "0.0001354, 0.0116492, 0.020485, 0.0319721, 0.0467254, 0.0655905, 0.0890131, 0.118104, 0.153457, 0.19623, 0.247475, 0.308971, 0.381705, 0.468458, 0.571334, 0.694337", \
                           "-0.0110686, 0.0013697, 0.0109495, 0.02341, 0.0393984, 0.0597922, 0.085357, 0.116744, 0.155249, 0.201669, 0.257372, 0.324159, 0.403437, 0.497225, 0.608948, 0.742016", \
                           "-0.02506, -0.011531, -0.001204, 0.012325, 0.02968, 0.051831, 0.079422, 0.113584, 0.155328, 0.205965, 0.26635, 0.338745, 0.425041, 0.527001, 0.647974, 0.792099", \
                           "-0.042171, -0.027548, -0.016334, -0.001743, 0.01711, 0.041089, 0.071118, 0.108061, 0.153439, 0.20833, 0.273921, 0.352851, 0.446197, 0.55701, 0.688458, 0.84438");
                }
                fall_transition ("delay_17x16_2") {
                    index_1("0.01, 0.01871, 0.035, 0.05314, 0.08068, 0.1225, 0.1675, 0.2291, 0.3134, 0.4286, 0.5862, 0.6856, 0.8018, 0.9379, 1.097, 1.283, 1.5");
                    index_2("0.0005, 0.001002, 0.001419, 0.00201, 0.002846, 0.004031, 0.005708, 0.008084, 0.01145, 0.01621, 0.02295, 0.0325, 0.04602, 0.06517, 0.09229, 0.1307");
                    values("0.00944655, 0.0112801, 0.0127942, 0.0149374, 0.0179635, 0.0222294, 0.0282667, 0.0367887, 0.0488598, 0.0659169, 0.0900793, 0.124287, 0.172688, 0.241253, 0.338261, 0.475888", \
                           "0.00951678, 0.0112132, 0.0127374, 0.0148942, 0.0179377, 0.0222247, 0.0282516, 0.0367923, 0.0488701, 0.0659196, 0.0900587, 0.124247, 0.172632, 0.241243, 0.338271, 0.475843", \
                           "0.0124416, 0.0136877, 0.0148189, 0.0165159, 0.0190495, 0.0228373, 0.0284517, 0.0367525, 0.0488652, 0.0659276, 0.0900803, 0.124258, 0.172705, 0.241189, 0.338236, 0.475677", \
                           "0.0148597, 0.0167387, 0.0182177, 0.0202258, 0.0224691, 0.0256779, 0.0305928, 0.0380476, 0.0492738, 0.0658922, 0.0900536, 0.124252, 0.172611, 0.241153, 0.338256, 0.475678", \
                           "0.0186482, 0.0207729, 0.0224238, 0.0246171, 0.0275306, 0.0313798, 0.0361192, 0.0425384, 0.052479, 0.0676404, 0.0904345, 0.124249, 0.172692, 0.241183, 0.338232, 0.475715", \
                           "0.0241427, 0.0266678, 0.0285981, 0.0311443, 0.0344606, 0.0387673, 0.0443878, 0.051635, 0.0606598, 0.073905, 0.0944279, 0.125799, 0.172714, 0.241149, 0.338277, 0.475729", \
                           "0.0295615, 0.0325011, 0.0347386, 0.0376361, 0.041441, 0.0462848, 0.0524914, 0.0604609, 0.0705937, 0.083407, 0.101915, 0.130744, 0.174939, 0.24125, 0.338244, 0.475731", \
                           "0.0362935, 0.0397841, 0.0423778, 0.045834, 0.0502193, 0.0557948, 0.0628033, 0.0717249, 0.0829175, 0.0972315, 0.115206, 0.141267, 0.181962, 0.244391, 0.338287, 0.475782", \
                           "0.0446809, 0.0487892, 0.0519243, 0.0559164, 0.0610935, 0.0676178, 0.0757683, 0.0858286, 0.0985881, 0.114354, 0.13439, 0.159639, 0.196453, 0.254065, 0.342565, 0.475991", \
                           "0.0550888, 0.0599963, 0.0636392, 0.0684542, 0.0744952, 0.0822248, 0.0917276, 0.103509, 0.118039, 0.135796, 0.158231, 0.186071, 0.221648, 0.273789, 0.355559, 0.481244", \
                           "0.0681389, 0.0739295, 0.0782831, 0.0838535, 0.0911227, 0.100099, 0.111395, 0.125064, 0.142036, 0.162474, 0.187923, 0.219, 0.258238, 0.30811, 0.382285, 0.498481", \
                           "0.0758861, 0.0821152, 0.0868931, 0.0929848, 0.100862, 0.110591, 0.122867, 0.137724, 0.156078, 0.178137, 0.205191, 0.238612, 0.279653, 0.33198, 0.402674, 0.513753", \
                           "0.0846168, 0.0913766, 0.0965267, 0.103155, 0.111693, 0.122358, 0.135552, 0.151839, 0.171559, 0.195401, 0.224298, 0.259991, 0.303874, 0.35867, 0.42883, 0.534334", \
                           "0.0944369, 0.101805, 0.107346, 0.114589, 0.123737, 0.135402, 0.149684, 0.167312, 0.188814, 0.214703, 0.245962, 0.284076, 0.330535, 0.388707, 0.461279, 0.561769", \
                           "0.105437, 0.113479, 0.119455, 0.127357, 0.137264, 0.149912, 0.165551, 0.184683, 0.207953, 0.23592, 0.269886, 0.310445, 0.360729, 0.421798, 0.498781, 0.597539", \
                           "0.117959, 0.12664, 0.133132, 0.141689, 0.15248, 0.16616, 0.182945, 0.203836, 0.229182, 0.259393, 0.296274, 0.340163, 0.393644, 0.458741, 0.54006, 0.641605", \
                           "0.132102, 0.141465, 0.14843, 0.157705, 0.169395, 0.184196, 0.202683, 0.225034, 0.252511, 0.285491, 0.325323, 0.372559, 0.4299, 0.500354, 0.585356, 0.692995");
                }
            }
            timing () {
                related_pin : "TE";
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
                cell_rise ("delay_13x6_3") {
                    index_1("0.01, 0.01871, 0.035, 0.05314, 0.08068, 0.1225, 0.186, 0.2823, 0.4286, 0.5862, 0.8018, 1.097, 1.5");
                    index_2("0.0005, 0.00201, 0.008084, 0.01621, 0.0325, 0.1307");
                    values("0.079813, 0.092162, 0.140125, 0.203844, 0.331467, 1.10061", \
                           "0.082852, 0.095205, 0.143161, 0.206886, 0.334491, 1.10365", \
                           "0.088735, 0.101091, 0.149052, 0.212768, 0.340399, 1.10953", \
                           "0.095467, 0.107831, 0.155786, 0.219509, 0.347114, 1.11627", \
                           "0.105264, 0.11764, 0.165597, 0.229329, 0.356949, 1.12611", \
                           "0.117422, 0.129891, 0.177904, 0.24163, 0.369227, 1.13847", \
                           "0.131322, 0.14394, 0.192198, 0.255931, 0.383552, 1.15278", \
                           "0.146886, 0.159746, 0.208197, 0.272062, 0.399706, 1.16889", \
                           "0.163361, 0.176629, 0.22549, 0.28936, 0.41714, 1.1863", \
                           "0.175405, 0.189149, 0.238582, 0.302465, 0.430314, 1.19961", \
                           "0.185991, 0.200444, 0.250792, 0.314798, 0.442563, 1.21184", \
                           "0.193515, 0.208966, 0.260805, 0.325051, 0.45282, 1.22217", \
                           "0.19563, 0.212408, 0.266543, 0.331318, 0.459159, 1.22866");
                }
                rise_transition ("delay_13x6_3") {
                    index_1("0.01, 0.01871, 0.035, 0.05314, 0.08068, 0.1225, 0.186, 0.2823, 0.4286, 0.5862, 0.8018, 1.097, 1.5");
                    index_2("0.0005, 0.00201, 0.008084, 0.01621, 0.0325, 0.1307");
                    values("0.032995, 0.048736, 0.113464, 0.200725, 0.375819, 1.43086", \
                           "0.032997, 0.048733, 0.113423, 0.200734, 0.375829, 1.43047", \
                           "0.032981, 0.048723, 0.113457, 0.200789, 0.375861, 1.43085", \
                           "0.032988, 0.048733, 0.113455, 0.200721, 0.375822, 1.43085", \
                           "0.033039, 0.048769, 0.113452, 0.200702, 0.375855, 1.43088", \
                           "0.033435, 0.049039, 0.113489, 0.200753, 0.375831, 1.43091", \
                           "0.033979, 0.049548, 0.113749, 0.200782, 0.375836, 1.43095", \
                           "0.034844, 0.050178, 0.114141, 0.200988, 0.375973, 1.43028", \
                           "0.036337, 0.051397, 0.114555, 0.201323, 0.376092, 1.43054", \
                           "0.038078, 0.052844, 0.115158, 0.201398, 0.37613, 1.43083", \
                           "0.040556, 0.055054, 0.116187, 0.20173, 0.376252, 1.43089", \
                           "0.043981, 0.058202, 0.117918, 0.202384, 0.37625, 1.43093", \
                           "0.048457, 0.06258, 0.120731, 0.20368, 0.376631, 1.43063");
                }
                cell_fall ("delay_17x17_4") {
                    index_1("0.01, 0.035, 0.05314, 0.08068, 0.1225, 0.1675, 0.2291, 0.3134, 0.4286, 0.5012, 0.5862, 0.6856, 0.8018, 0.9379, 1.097, 1.283, 1.5");
                    index_2("0.0005, 0.001002, 0.001419, 0.00201, 0.002846, 0.004031, 0.004797, 0.005708, 0.008084, 0.01145, 0.01621, 0.02295, 0.0325, 0.04602, 0.06517, 0.09229, 0.1307");
                    values("0.01664, 0.017997, 0.01911, 0.02068, 0.022887, 0.026015, 0.028036, 0.030441, 0.036738, 0.045701, 0.058428, 0.076463, 0.102009, 0.138181, 0.189425, 0.261967, 0.364752", \
                           "0.024354, 0.02597, 0.027252, 0.029, 0.031356, 0.034545, 0.036578, 0.038989, 0.045284, 0.054248, 0.066976, 0.08501, 0.110561, 0.146739, 0.197973, 0.270517, 0.373278", \
                           "0.028055, 0.029948, 0.031432, 0.033428, 0.036101, 0.039679, 0.041898, 0.04447, 0.050888, 0.059863, 0.072599, 0.090638, 0.116195, 0.152377, 0.203615, 0.276158, 0.378936", \
                           "0.032136, 0.034465, 0.036273, 0.03868, 0.041855, 0.046014, 0.048548, 0.051445, 0.058601, 0.068124, 0.08094, 0.099012, 0.12459, 0.160791, 0.212031, 0.284609, 0.387372", \
                           "0.036224, 0.039163, 0.041435, 0.044448, 0.048382, 0.05347, 0.056523, 0.059974, 0.068296, 0.079021, 0.093026, 0.111554, 0.1372, 0.173438, 0.224735, 0.297327, 0.400117", \
                           "0.038895, 0.042432, 0.045159, 0.048766, 0.053458, 0.059492, 0.063095, 0.067144, 0.076787, 0.088933, 0.10436, 0.124343, 0.150647, 0.186982, 0.238318, 0.310952, 0.413797", \
                           "0.040712, 0.044996, 0.048295, 0.052648, 0.058292, 0.065519, 0.069817, 0.074634, 0.086023, 0.100158, 0.117688, 0.139759, 0.168144, 0.205364, 0.256849, 0.329579, 0.432479", \
                           "0.040894, 0.046129, 0.050146, 0.055434, 0.062272, 0.070992, 0.076163, 0.081939, 0.095542, 0.112274, 0.132717, 0.157849, 0.189234, 0.229389, 0.282026, 0.354927, 0.457923", \
                           "0.038261, 0.0447, 0.049631, 0.056097, 0.064432, 0.075022, 0.081284, 0.08826, 0.104629, 0.124633, 0.148836, 0.178189, 0.21394, 0.258325, 0.315053, 0.389379, 0.492633", \
                           "0.035356, 0.04252, 0.047993, 0.055165, 0.064396, 0.076095, 0.083, 0.090686, 0.108684, 0.13062, 0.157061, 0.188956, 0.227509, 0.274691, 0.334105, 0.410904, 0.514427", \
                           "0.031003, 0.038979, 0.045074, 0.053045, 0.063285, 0.076235, 0.083865, 0.092347, 0.112172, 0.136262, 0.165203, 0.199985, 0.241748, 0.292288, 0.354931, 0.434852, 0.539799", \
                           "0.024851, 0.033759, 0.040557, 0.049431, 0.0608, 0.075159, 0.083606, 0.092981, 0.114854, 0.141355, 0.173086, 0.211076, 0.256518, 0.310992, 0.377531, 0.461143, 0.569304", \
                           "0.016446, 0.026417, 0.034003, 0.043896, 0.056553, 0.0725, 0.081861, 0.09224, 0.116409, 0.145617, 0.180464, 0.222046, 0.271585, 0.330578, 0.40181, 0.489875, 0.602361", \
                           "0.005214, 0.01639, 0.024876, 0.035931, 0.050051, 0.067803, 0.078202, 0.089716, 0.116473, 0.14871, 0.187057, 0.232652, 0.28679, 0.350931, 0.427613, 0.521201, 0.638735", \
                           "-0.009488, 0.003058, 0.012583, 0.024956, 0.040733, 0.060524, 0.072092, 0.084885, 0.114553, 0.150201, 0.192463, 0.242529, 0.301801, 0.371737, 0.454743, 0.554849, 0.6785", \
                           "-0.028446, -0.014326, -0.003633, 0.010248, 0.027904, 0.049997, 0.062894, 0.077137, 0.110086, 0.149568, 0.196214, 0.2513, 0.316297, 0.392699, 0.482904, 0.590548, 0.721742", \
                           "-0.052585, -0.036664, -0.024643, -0.009047, 0.010754, 0.035459, 0.049848, 0.065742, 0.102376, 0.146166, 0.197734, 0.258409, 0.329804, 0.413416, 0.511689, 0.628092, 0.768321");
                }
                fall_transition ("delay_17x17_4") {
                    index_1("0.01, 0.035, 0.05314, 0.08068, 0.1225, 0.1675, 0.2291, 0.3134, 0.4286, 0.5012, 0.5862, 0.6856, 0.8018, 0.9379, 1.097, 1.283, 1.5");
                    index_2("0.0005, 0.001002, 0.001419, 0.00201, 0.002846, 0.004031, 0.004797, 0.005708, 0.008084, 0.01145, 0.01621, 0.02295, 0.0325, 0.04602, 0.06517, 0.09229, 0.1307");
                    values("0.009632, 0.011331, 0.012759, 0.014805, 0.017723, 0.021924, 0.024662, 0.027942, 0.036492, 0.048631, 0.065773, 0.089982, 0.124256, 0.172689, 0.241141, 0.33839, 0.475705", \
                           "0.011908, 0.013308, 0.014508, 0.01629, 0.018916, 0.022789, 0.025358, 0.028462, 0.036713, 0.048668, 0.065756, 0.089984, 0.124243, 0.172632, 0.241148, 0.33839, 0.47579", \
                           "0.014326, 0.015808, 0.017045, 0.018797, 0.021209, 0.024702, 0.027094, 0.03, 0.037838, 0.049318, 0.065944, 0.089962, 0.124247, 0.172614, 0.24116, 0.338301, 0.475752", \
                           "0.017945, 0.019527, 0.020805, 0.02262, 0.025164, 0.02872, 0.031025, 0.033728, 0.040821, 0.051545, 0.067384, 0.090593, 0.124263, 0.172597, 0.24119, 0.338218, 0.475768", \
                           "0.02319, 0.024969, 0.02639, 0.028372, 0.03108, 0.034804, 0.037161, 0.039948, 0.047096, 0.057007, 0.071514, 0.093396, 0.125714, 0.172977, 0.241155, 0.338236, 0.475953", \
                           "0.028493, 0.030465, 0.032042, 0.034212, 0.037176, 0.041159, 0.043663, 0.046564, 0.053882, 0.064004, 0.077936, 0.098263, 0.129079, 0.174732, 0.241639, 0.338386, 0.475677", \
                           "0.035301, 0.037516, 0.039308, 0.041747, 0.045007, 0.049397, 0.052108, 0.055232, 0.062986, 0.073418, 0.087609, 0.107252, 0.13584, 0.179281, 0.243953, 0.338689, 0.475721", \
                           "0.044081, 0.046597, 0.048627, 0.051382, 0.055039, 0.059951, 0.062966, 0.066399, 0.074808, 0.085943, 0.100637, 0.120637, 0.148238, 0.18861, 0.250225, 0.34188, 0.476385", \
                           "0.055432, 0.058273, 0.060594, 0.063701, 0.067873, 0.073412, 0.076776, 0.080631, 0.089957, 0.10207, 0.117818, 0.138569, 0.166644, 0.205567, 0.262828, 0.350145, 0.480511", \
                           "0.062303, 0.065365, 0.067797, 0.07113, 0.07557, 0.081472, 0.085061, 0.089156, 0.098998, 0.111765, 0.128198, 0.149607, 0.178119, 0.217305, 0.272735, 0.357219, 0.484708", \
                           "0.070197, 0.073427, 0.07607, 0.07956, 0.084326, 0.090606, 0.09444, 0.0988, 0.109264, 0.122727, 0.139934, 0.162178, 0.191376, 0.23098, 0.285825, 0.367258, 0.491255", \
                           "0.079261, 0.082657, 0.085465, 0.089209, 0.094297, 0.100988, 0.105039, 0.109687, 0.120804, 0.135095, 0.15321, 0.176422, 0.20652, 0.246787, 0.301875, 0.380599, 0.501008", \
                           "0.089572, 0.093258, 0.096203, 0.100202, 0.105597, 0.112743, 0.117045, 0.121984, 0.133869, 0.149023, 0.168175, 0.192506, 0.223769, 0.264958, 0.320766, 0.398137, 0.51407", \
                           "0.101531, 0.105365, 0.108445, 0.112747, 0.118521, 0.126067, 0.130783, 0.13598, 0.148609, 0.164739, 0.18509, 0.210731, 0.243321, 0.285726, 0.342326, 0.420241, 0.531943", \
                           "0.115225, 0.119336, 0.12263, 0.127191, 0.133171, 0.141337, 0.146302, 0.151863, 0.165361, 0.182521, 0.204148, 0.231272, 0.265431, 0.309512, 0.367366, 0.446127, 0.555622", \
                           "0.131032, 0.135296, 0.138779, 0.143652, 0.150087, 0.158688, 0.163958, 0.169917, 0.184296, 0.202561, 0.225646, 0.254418, 0.290457, 0.336389, 0.395936, 0.475834, 0.586054", \
                           "0.149214, 0.153599, 0.157319, 0.162519, 0.169383, 0.178499, 0.184194, 0.190459, 0.205793, 0.225286, 0.249874, 0.280467, 0.318552, 0.366734, 0.428469, 0.509921, 0.621311");
                }
            }
            timing () {
                related_pin : "TE";
                timing_sense : "negative_unate";
                timing_type : "three_state_disable";
                cell_rise ("delay_13x6_3") {
                    index_1("0.01, 0.01871, 0.035, 0.05314, 0.08068, 0.1225, 0.186, 0.2823, 0.4286, 0.5862, 0.8018, 1.097, 1.5");
                    index_2("0.0005, 0.00201, 0.008084, 0.01621, 0.0325, 0.1307");
                    values("1.02413, 1.19929, 1.86748, 2.73684, 4.46382, 14.8313", \
                           "0.952384, 1.13371, 1.81917, 2.69918, 4.43456, 14.8107", \
                           "0.881586, 1.06359, 1.76054, 2.65296, 4.40106, 14.7927", \
                           "0.841827, 1.021, 1.71737, 2.61583, 4.37306, 14.7791", \
                           "0.810362, 0.985766, 1.67538, 2.57494, 4.33936, 14.7625", \
                           "0.787675, 0.959143, 1.63895, 2.53405, 4.30068, 14.7409", \
                           "0.772893, 0.941143, 1.61085, 2.4981, 4.26027, 14.7132", \
                           "0.767804, 0.932912, 1.59288, 2.47094, 4.22315, 14.6773", \
                           "0.77542, 0.937261, 1.58718, 2.45572, 4.19493, 14.6346", \
                           "0.79221, 0.951301, 1.59338, 2.45446, 4.183, 14.601", \
                           "0.822258, 0.97838, 1.6116, 2.46458, 4.18158, 14.5695", \
                           "0.859904, 1.02366, 1.64677, 2.49048, 4.19467, 14.5452", \
                           "0.887687, 1.0653, 1.70533, 2.53817, 4.22748, 14.5345");
                }
                rise_transition ("scalar") {
                    values("0");
                }
                cell_fall ("delay_17x17_4") {
                    index_1("0.01, 0.035, 0.05314, 0.08068, 0.1225, 0.1675, 0.2291, 0.3134, 0.4286, 0.5012, 0.5862, 0.6856, 0.8018, 0.9379, 1.097, 1.283, 1.5");
                    index_2("0.0005, 0.001002, 0.001419, 0.00201, 0.002846, 0.004031, 0.004797, 0.005708, 0.008084, 0.01145, 0.01621, 0.02295, 0.0325, 0.04602, 0.06517, 0.09229, 0.1307");
                    values("1.54464, 1.60583, 1.65596, 1.72606, 1.82365, 1.9594, 2.04605, 2.14823, 2.41125, 2.77856, 3.29228, 4.01398, 5.03154, 6.46779, 8.4986, 11.3716, 15.4388", \
                           "1.55244, 1.61379, 1.66402, 1.73431, 1.83224, 1.96856, 2.05543, 2.15788, 2.42138, 2.78916, 3.30325, 4.0252, 5.04288, 6.4793, 8.51015, 11.3835, 15.4509", \
                           "1.55481, 1.61618, 1.66646, 1.73679, 1.83476, 1.97132, 2.05843, 2.16103, 2.42508, 2.79341, 3.30811, 4.0306, 5.04873, 6.48545, 8.51664, 11.3902, 15.458", \
                           "1.55543, 1.61667, 1.66696, 1.73732, 1.83555, 1.97239, 2.05977, 2.16269, 2.4276, 2.79702, 3.31288, 4.03654, 5.05577, 6.49333, 8.52525, 11.3993, 15.4676", \
                           "1.55141, 1.61266, 1.66293, 1.73348, 1.83194, 1.96943, 2.05712, 2.16078, 2.42713, 2.79856, 3.3164, 4.04219, 5.06345, 6.5027, 8.536, 11.4113, 15.4802", \
                           "1.54489, 1.60615, 1.6565, 1.72723, 1.82618, 1.96423, 2.0524, 2.1564, 2.42407, 2.79711, 3.31715, 4.0452, 5.06855, 6.50985, 8.54451, 11.421, 15.4911", \
                           "1.54082, 1.60205, 1.65239, 1.72327, 1.8223, 1.96072, 2.04919, 2.15362, 2.4224, 2.79712, 3.31924, 4.04962, 5.07532, 6.51865, 8.5552, 11.4333, 15.5044", \
                           "1.5424, 1.60334, 1.6535, 1.72417, 1.82305, 1.96163, 2.05022, 2.1551, 2.42466, 2.80041, 3.3243, 4.05694, 5.085, 6.53062, 8.56914, 11.449, 15.5212", \
                           "1.55064, 1.61118, 1.66118, 1.73145, 1.83016, 1.96849, 2.0571, 2.16175, 2.43192, 2.80866, 3.33381, 4.06819, 5.09839, 6.54643, 8.58722, 11.4689, 15.5426", \
                           "1.55729, 1.61766, 1.66752, 1.73769, 1.83616, 1.97427, 2.06275, 2.16743, 2.43751, 2.81453, 3.34065, 4.07582, 5.10722, 6.55618, 8.59823, 11.4806, 15.5554", \
                           "1.56654, 1.62659, 1.67627, 1.74624, 1.84442, 1.9823, 2.07075, 2.17531, 2.44521, 2.82235, 3.34876, 4.0847, 5.11699, 6.56713, 8.61014, 11.4936, 15.5694", \
                           "1.57822, 1.6381, 1.68763, 1.75731, 1.85525, 1.99285, 2.08117, 2.18547, 2.4552, 2.8325, 3.35911, 4.09563, 5.12866, 6.57969, 8.62404, 11.5085, 15.585", \
                           "1.59235, 1.65203, 1.70125, 1.77082, 1.86848, 2.00574, 2.094, 2.19821, 2.46756, 2.84448, 3.37113, 4.10808, 5.14193, 6.59403, 8.63927, 11.5249, 15.6022", \
                           "1.60966, 1.66899, 1.71812, 1.78735, 1.88457, 2.0215, 2.1095, 2.21346, 2.48276, 2.85947, 3.38595, 4.12321, 5.15755, 6.61058, 8.65678, 11.5432, 15.6213", \
                           "1.63017, 1.68935, 1.73826, 1.80709, 1.90414, 2.04043, 2.12806, 2.23186, 2.50055, 2.87693, 3.40328, 4.14085, 5.17573, 6.62929, 8.67644, 11.564, 15.6432", \
                           "1.65428, 1.71303, 1.76165, 1.8304, 1.92686, 2.06284, 2.15037, 2.25381, 2.52181, 2.89789, 3.42397, 4.16141, 5.19653, 6.65088, 8.69872, 11.587, 15.6671", \
                           "1.68222, 1.74071, 1.78899, 1.85743, 1.95373, 2.08925, 2.17627, 2.27978, 2.54715, 2.9226, 3.44831, 4.18547, 5.22082, 6.67553, 8.72411, 11.6131, 15.6942");
                }
                fall_transition ("scalar") {
                    values("0");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_13x11_1") {
                    index_1("0.01, 0.035, 0.05314, 0.08068, 0.09941, 0.1225, 0.1509, 0.186, 0.2823, 0.4286, 0.6507, 0.988, 1.5");
                    index_2("0.0005, 0.00201, 0.004031, 0.005708, 0.008084, 0.01285, 0.02044, 0.0325, 0.05168, 0.08219, 0.1307");
                    values("0.0119467, 0.0124781, 0.012874, 0.0130669, 0.0132383, 0.0134134, 0.0135288, 0.0135884, 0.0135882, 0.0135378, 0.0134082", \
                           "0.0113698, 0.0116757, 0.0120013, 0.0122157, 0.0124591, 0.0127805, 0.0130682, 0.0132854, 0.0134046, 0.0134334, 0.0133848", \
                           "0.0112681, 0.0114859, 0.0117376, 0.0119182, 0.0121343, 0.0124605, 0.0127858, 0.0130621, 0.0132534, 0.0133344, 0.0132912", \
                           "0.011224, 0.011366, 0.0115423, 0.0116766, 0.0118496, 0.012137, 0.0124663, 0.0127822, 0.0130248, 0.013167, 0.0132012", \
                           "0.011226, 0.0113354, 0.0114752, 0.0115866, 0.0117328, 0.0119896, 0.012303, 0.0126238, 0.0128988, 0.0130698, 0.0131094", \
                           "0.011245, 0.0113243, 0.0114311, 0.0115189, 0.0116404, 0.0118582, 0.0121441, 0.0124672, 0.0127602, 0.0129654, 0.0130212", \
                           "0.0112834, 0.0113342, 0.0114115, 0.0114777, 0.0115708, 0.0117509, 0.0120017, 0.0123086, 0.0126054, 0.0128286, 0.0129294", \
                           "0.0113441, 0.0113691, 0.0114167, 0.0114631, 0.0115322, 0.0116703, 0.0118793, 0.0121538, 0.0124423, 0.01269, 0.0128484", \
                           "0.0115514, 0.0115295, 0.0115232, 0.011527, 0.0115466, 0.0116077, 0.0117185, 0.0119005, 0.0121484, 0.012393, 0.0125928", \
                           "0.0119302, 0.0118526, 0.0117945, 0.0117653, 0.0117346, 0.0117052, 0.011723, 0.0117961, 0.0119264, 0.0121284, 0.0122868", \
                           "0.0125917, 0.0124367, 0.0123098, 0.0122368, 0.012161, 0.0120537, 0.0119419, 0.0118911, 0.0118861, 0.0119448, 0.0120546", \
                           "0.0137018, 0.0134411, 0.0132201, 0.0130883, 0.0129458, 0.0127453, 0.0125285, 0.0122904, 0.012123, 0.0120114, 0.0119772", \
                           "0.015537, 0.0151169, 0.014764, 0.0145505, 0.0143176, 0.0139811, 0.0136184, 0.0132325, 0.012798, 0.0124524, 0.0121536");
                }
                fall_power ("energy_17x16_2") {
                    index_1("0.01, 0.01871, 0.035, 0.05314, 0.08068, 0.1225, 0.1675, 0.2291, 0.3134, 0.4286, 0.5862, 0.6856, 0.8018, 0.9379, 1.097, 1.283, 1.5");
                    index_2("0.0005, 0.001002, 0.001419, 0.00201, 0.002846, 0.004031, 0.005708, 0.008084, 0.01145, 0.01621, 0.02295, 0.0325, 0.04602, 0.06517, 0.09229, 0.1307");
                    values("-0.00268227, -0.00253017, -0.00242919, -0.00231694, -0.00220137, -0.00209403, -0.00199914, -0.00191758, -0.00185112, -0.00180038, -0.00176142, -0.00173278, -0.00171235, -0.00169785, -0.00168748, -0.00168025", \
                           "-0.00296521, -0.00280032, -0.00268474, -0.00254862, -0.00239683, -0.00224273, -0.00209814, -0.00197118, -0.00186352, -0.00177685, -0.00171018, -0.00165948, -0.00162278, -0.00159681, -0.00157772, -0.00156414", \
                           "-0.00329011, -0.00313643, -0.00302204, -0.00287883, -0.00270812, -0.00251971, -0.00232567, -0.00214261, -0.00198128, -0.00184686, -0.00173807, -0.00165317, -0.00158933, -0.00154315, -0.00150854, -0.00148512", \
                           "-0.00350858, -0.00337273, -0.00326797, -0.00313342, -0.00296588, -0.00277074, -0.00255537, -0.00233957, -0.00213725, -0.00196195, -0.00181818, -0.00170198, -0.00161292, -0.00154684, -0.00149713, -0.00146128", \
                           "-0.00369929, -0.00358852, -0.00350035, -0.00338458, -0.00323363, -0.00304692, -0.00283047, -0.00259602, -0.00235914, -0.00214218, -0.00195549, -0.00180269, -0.00168006, -0.00158728, -0.00151689, -0.00146646", \
                           "-0.00382853, -0.00374865, -0.00368374, -0.00359395, -0.00347245, -0.00331378, -0.00311429, -0.00288367, -0.00263196, -0.00238324, -0.00215399, -0.00195732, -0.00179672, -0.00166865, -0.00157128, -0.00149847", \
                           "-0.00386296, -0.00380851, -0.00376261, -0.00369681, -0.00360308, -0.00347559, -0.00330504, -0.00309233, -0.00284892, -0.00259123, -0.00233853, -0.00210964, -0.00191614, -0.00175973, -0.00163705, -0.00154404", \
                           "-0.00382644, -0.00379708, -0.00376868, -0.00372863, -0.00366588, -0.00357203, -0.0034429, -0.00326868, -0.00305077, -0.00280017, -0.00253923, -0.00228905, -0.00206532, -0.00187606, -0.00172517, -0.00160787", \
                           "-0.00369492, -0.00369063, -0.00368287, -0.00366649, -0.00363588, -0.00358458, -0.00350179, -0.00337702, -0.00320226, -0.00298338, -0.00273485, -0.00247709, -0.00223175, -0.00201462, -0.0018336, -0.00169019", \
                           "-0.00343507, -0.00345689, -0.00347026, -0.00348064, -0.00348396, -0.00347501, -0.0034436, -0.00337813, -0.00326616, -0.0031029, -0.00289264, -0.00264834, -0.00240041, -0.00216458, -0.00195756, -0.00178867", \
                           "-0.00299619, -0.00304865, -0.00308506, -0.00312561, -0.00316752, -0.00320501, -0.00322901, -0.00322861, -0.00319293, -0.00310614, -0.00296344, -0.0027654, -0.0025379, -0.00230547, -0.00208536, -0.00189444", \
                           "-0.00268832, -0.00275937, -0.002808, -0.00286537, -0.00292761, -0.00299078, -0.00304631, -0.00308225, -0.00308863, -0.00304615, -0.00294581, -0.0027839, -0.00258171, -0.00236069, -0.00214314, -0.00194499", \
                           "-0.00231003, -0.00239843, -0.00245904, -0.00253539, -0.00261947, -0.00271062, -0.00279971, -0.00287556, -0.00292274, -0.00293114, -0.00288206, -0.00276815, -0.00260184, -0.00239754, -0.00218849, -0.00199049", \
                           "-0.00184393, -0.00195225, -0.00202942, -0.00212316, -0.00223172, -0.00235284, -0.00247805, -0.00259528, -0.00269489, -0.00275491, -0.00275876, -0.00270213, -0.00257844, -0.00240758, -0.00221284, -0.0020232", \
                           "-0.00127666, -0.00140503, -0.00149828, -0.00161283, -0.00174878, -0.00190223, -0.00206754, -0.00223258, -0.0023834, -0.00250071, -0.00256949, -0.00257365, -0.00250566, -0.00237884, -0.00221347, -0.00203888", \
                           "-0.000589111, -0.000739604, -0.00084971, -0.000986584, -0.00115215, -0.00134281, -0.00155048, -0.00176625, -0.00197488, -0.00215682, -0.00229569, -0.00236926, -0.00237261, -0.00230698, -0.00218132, -0.00202903", \
                           "0.000232211, 6.16398e-05, -6.71391e-05, -0.0002284, -0.000423269, -0.000651659, -0.000907291, -0.00117927, -0.00145281, -0.00170887, -0.00192207, -0.00207759, -0.00216066, -0.00216206, -0.00209588, -0.00198219");
                }
            }
            internal_power () {
                related_pin : "TE";
                rise_power ("energy_13x6_3") {
                    index_1("0.01, 0.01871, 0.035, 0.05314, 0.08068, 0.1225, 0.186, 0.2823, 0.4286, 0.5862, 0.8018, 1.097, 1.5");
                    index_2("0.0005, 0.00201, 0.008084, 0.01621, 0.0325, 0.1307");
                    values("0.0187448, 0.0187427, 0.0187212, 0.0186899, 0.0186314, 0.0182592", \
                           "0.0186485, 0.0186503, 0.0186275, 0.0185965, 0.0185373, 0.0181944", \
                           "0.0185139, 0.0185164, 0.0184937, 0.0184628, 0.0184021, 0.0180324", \
                           "0.0184116, 0.01841, 0.0183868, 0.0183557, 0.0182964, 0.0179244", \
                           "0.0183054, 0.0183024, 0.0182784, 0.0182486, 0.0181883, 0.0178164", \
                           "0.0182077, 0.0182036, 0.0181787, 0.0181483, 0.0180891, 0.0177318", \
                           "0.0181406, 0.0181357, 0.0181105, 0.0180806, 0.0180223, 0.0176526", \
                           "0.0181224, 0.0181213, 0.0180927, 0.0180592, 0.0179969, 0.0176616", \
                           "0.0181746, 0.0181748, 0.0181571, 0.0181164, 0.0180468, 0.0177102", \
                           "0.0182815, 0.0182822, 0.0182646, 0.0182414, 0.0181658, 0.0178128", \
                           "0.0184718, 0.0184743, 0.0184568, 0.0184307, 0.0183607, 0.0179622", \
                           "0.0187796, 0.0187837, 0.01877, 0.018743, 0.0187002, 0.0182664", \
                           "0.0192531, 0.0192567, 0.0192522, 0.0192207, 0.0191673, 0.0187812");
                }
                fall_power ("energy_17x17_4") {
                    index_1("0.01, 0.035, 0.05314, 0.08068, 0.1225, 0.1675, 0.2291, 0.3134, 0.4286, 0.5012, 0.5862, 0.6856, 0.8018, 0.9379, 1.097, 1.283, 1.5");
                    index_2("0.0005, 0.001002, 0.001419, 0.00201, 0.002846, 0.004031, 0.004797, 0.005708, 0.008084, 0.01145, 0.01621, 0.02295, 0.0325, 0.04602, 0.06517, 0.09229, 0.1307");
                    values("0.0068287, 0.00682758, 0.00682965, 0.00682724, 0.0068339, 0.00683566, 0.00683597, 0.00683545, 0.00683523, 0.00683358, 0.00683165, 0.00683073, 0.00683048, 0.00683109, 0.00683109, 0.00683103, 0.00683083", \
                           "0.00657135, 0.00660103, 0.00660292, 0.00660429, 0.00660777, 0.0066096, 0.00660989, 0.00660949, 0.00660924, 0.00660676, 0.00660539, 0.00660357, 0.00660413, 0.00660436, 0.00660472, 0.00660416, 0.00660402", \
                           "0.0064964, 0.00649582, 0.00649829, 0.0065002, 0.00650295, 0.00650373, 0.00650358, 0.00650302, 0.00650104, 0.00650013, 0.00649811, 0.00649717, 0.00649681, 0.00649697, 0.0064971, 0.0064971, 0.00649698", \
                           "0.00639029, 0.00638887, 0.00639052, 0.00639328, 0.00639664, 0.00639844, 0.00639801, 0.00639771, 0.0063963, 0.0063949, 0.0063938, 0.00639236, 0.00639176, 0.00639284, 0.0063921, 0.00639273, 0.00639215", \
                           "0.00629689, 0.00629615, 0.00629662, 0.0062989, 0.00630148, 0.00630427, 0.00630429, 0.00630403, 0.00630411, 0.00630274, 0.0063014, 0.00630088, 0.00630032, 0.00630027, 0.00630068, 0.00630084, 0.00630017", \
                           "0.00624319, 0.00624273, 0.00624334, 0.00624606, 0.00624964, 0.00625313, 0.00625254, 0.00625194, 0.00624953, 0.00625028, 0.00624917, 0.00624672, 0.0062467, 0.00624686, 0.00624715, 0.00624616, 0.00624648", \
                           "0.00621582, 0.00621425, 0.00621474, 0.00621655, 0.00622077, 0.0062257, 0.00622644, 0.00622577, 0.00622188, 0.00622224, 0.00622307, 0.00621985, 0.00621891, 0.00621957, 0.00621927, 0.00621878, 0.00621845", \
                           "0.00622328, 0.00622184, 0.00622076, 0.00622238, 0.006226, 0.00623228, 0.0062334, 0.00623331, 0.00623016, 0.00622861, 0.00622971, 0.00622859, 0.00622643, 0.0062262, 0.00622645, 0.00622578, 0.00622578", \
                           "0.00627594, 0.00627586, 0.00627433, 0.00627459, 0.00627716, 0.00628324, 0.00628573, 0.00628618, 0.0062827, 0.00628088, 0.00628214, 0.00627966, 0.00627957, 0.0062789, 0.00627892, 0.00627877, 0.00627809", \
                           "0.00632448, 0.00632439, 0.00632223, 0.00632246, 0.00632473, 0.00633049, 0.00633316, 0.0063337, 0.00633159, 0.00632934, 0.00632983, 0.00632822, 0.00632691, 0.00632786, 0.00632691, 0.00632744, 0.0063271", \
                           "0.0063907, 0.00639128, 0.0063898, 0.00638915, 0.00639043, 0.00639616, 0.00639884, 0.00639994, 0.00639826, 0.00639526, 0.00639569, 0.0063945, 0.00639383, 0.00639297, 0.00639286, 0.0063919, 0.00639217", \
                           "0.00647827, 0.0064786, 0.00647719, 0.00647635, 0.0064775, 0.00648259, 0.00648506, 0.00648641, 0.00648471, 0.00648243, 0.00648196, 0.00648133, 0.00648059, 0.00648037, 0.00647978, 0.00647981, 0.00647954", \
                           "0.00659199, 0.00659068, 0.00659023, 0.00658839, 0.00658917, 0.00659358, 0.00659633, 0.00659738, 0.00659621, 0.00659376, 0.00659304, 0.00659261, 0.00659111, 0.00659102, 0.00659104, 0.00659048, 0.00659112", \
                           "0.0067347, 0.00673373, 0.00673286, 0.00673131, 0.00673067, 0.0067343, 0.00673758, 0.0067392, 0.00673801, 0.00673529, 0.00673371, 0.00673414, 0.00673219, 0.00673203, 0.00673212, 0.00673253, 0.00673213", \
                           "0.00691317, 0.0069118, 0.00691126, 0.0069093, 0.00690759, 0.00691054, 0.00691365, 0.00691534, 0.00691475, 0.00691212, 0.00690948, 0.00691016, 0.00690935, 0.00690782, 0.00690722, 0.00690864, 0.00690814", \
                           "0.00713349, 0.00713194, 0.00713091, 0.00712873, 0.00712666, 0.00712789, 0.00713077, 0.00713338, 0.00713277, 0.00712953, 0.00712603, 0.00712807, 0.00712661, 0.00712549, 0.00712527, 0.00712607, 0.00712633", \
                           "0.00740358, 0.00740143, 0.00739951, 0.00739717, 0.00739422, 0.00739472, 0.00739729, 0.00739978, 0.00740014, 0.00739576, 0.00739189, 0.00739425, 0.00739218, 0.00739112, 0.00739095, 0.00739079, 0.00739169");
                }
            }
        }
    }
}
