/* written by make library (upwave liberty) to build/samples: sky130_fd_sc_hd__lpflow_clkinvkapwr_1 alone at tt_025C_1v80 */
library ("sky130_ring_sample__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    default_max_transition : 1.5;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VSS", 0.0);
    voltage_map ("KAPWR", 1.8);
    voltage_map ("LOWLVPWR", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPWRIN", 1.8);
    lu_table_template ("driver_waveform_template") {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("delay_template_12x11") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }
    lu_table_template ("delay_template_13x11") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }
    power_lut_template ("power_template_12x11") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }
    power_lut_template ("power_template_13x11") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }
    lu_table_template ("receiver_template_12x11") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }
    lu_table_template ("receiver_template_13x11") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "lpflow_clkinvkapwr_1_A_rise";
        index_1 ("0.00500004, 0.0127947, 0.0131895, 0.0334708, 0.0865974, 0.155261, 0.224071, 0.401915, 0.57974, 0.809804, 1.03987, 1.5");
        index_2 ("0, 0.01, 0.03, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.97, 0.99, 1");
        values ("0, 0.0001021, 0.0003063, 0.0004496, 0.0007247, 0.0011824, 0.0017219, 0.0023575, 0.0031021, 0.0039594, 0.0049459, 0.0061824, 0.0081723, 0.0101852, 0.0117352, 0.0155702, 0.0174877", \
"0, 0.0001686, 0.0005058, 0.0007438, 0.0012858, 0.0025133, 0.0039062, 0.0055213, 0.0074136, 0.0095845, 0.0121151, 0.0153079, 0.0205841, 0.0261675, 0.0309096, 0.0572517, 0.07042275", \
"0, 0.00031165, 0.00093495, 0.00151215, 0.00283185, 0.00516125, 0.00727425, 0.00929025, 0.01127825, 0.01329425, 0.01546025, 0.01835125, 0.02397625, 0.03006925, 0.03487725, 0.04635125, 0.05208825", \
"0, 0.0007084, 0.0021252, 0.0034324, 0.0063964, 0.0116864, 0.0166404, 0.0215444, 0.0265624, 0.0318424, 0.0376974, 0.0451564, 0.0573334, 0.0690424, 0.0775664, 0.0961414, 0.1054289", \
"0, 0.00161275, 0.00483825, 0.00772025, 0.01424725, 0.02637925, 0.03846025, 0.05094025, 0.06402025, 0.07802125, 0.09358725, 0.1129763, 0.1428012, 0.1704512, 0.1901672, 0.2324003, 0.2535168", \
"0, 0.0026355, 0.0079065, 0.0125745, 0.0233745, 0.0443835, 0.0659195, 0.0883525, 0.1119345, 0.1371375, 0.1651705, 0.1996445, 0.2519155, 0.3000995, 0.3344565, 0.4065035, 0.442527", \
"0, 0.003565, 0.010695, 0.017063, 0.032138, 0.062218, 0.093317, 0.125665, 0.159727, 0.196122, 0.236616, 0.286289, 0.360826, 0.429621, 0.478358, 0.580684, 0.631847", \
"0, 0.0058255, 0.0174765, 0.0282145, 0.0546375, 0.1085215, 0.1643895, 0.2225185, 0.2836785, 0.3490695, 0.4217725, 0.5104375, 0.6431175, 0.7647705, 0.8509315, 1.030764, 1.12068", \
"0, 0.008011, 0.024033, 0.039226, 0.077234, 0.155098, 0.235626, 0.319629, 0.407937, 0.502362, 0.607213, 0.734838, 0.925572, 1.100522, 1.223692, 1.481532, 1.610452", \
"0, 0.0108375, 0.0325125, 0.0535755, 0.1066565, 0.2154115, 0.3280645, 0.4453805, 0.5687855, 0.7007805, 0.8471855, 1.025212, 1.291033, 1.534253, 1.705412, 2.064962, 2.244737", \
"0, 0.0136945, 0.0410835, 0.0680825, 0.1362745, 0.2759765, 0.4206575, 0.5713645, 0.7298745, 0.8993625, 1.087452, 1.315842, 1.657272, 1.967542, 2.186562, 2.647932, 2.878617", \
"0, 0.019491, 0.058473, 0.097402, 0.195882, 0.397476, 0.60619, 0.823615, 1.052358, 1.296958, 1.568238, 1.897478, 2.388588, 2.835488, 3.150908, 3.815208, 4.147358");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        driver_waveform_name : "lpflow_clkinvkapwr_1_A_fall";
        index_1 ("0.00500005, 0.0118237, 0.0121911, 0.0129438, 0.0334619, 0.0865686, 0.155373, 0.22407, 0.401908, 0.579746, 0.80981, 1.03987, 1.5");
        index_2 ("0, 0.01, 0.03, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.97, 0.99, 1");
        values ("0, 9.135e-05, 0.00027405, 0.00039765, 0.00063795, 0.00100215, 0.00139055, 0.00187415, 0.00250945, 0.00335525, 0.00445975, 0.00600225, 0.00864855, 0.01137835, 0.01351765, 0.01928895, 0.0221746", \
"0, 0.00014275, 0.00042825, 0.00062025, 0.00100685, 0.00180105, 0.00271765, 0.00386795, 0.00539105, 0.00739645, 0.00998425, 0.01362475, 0.02000095, 0.02703425, 0.03301335, 0.07433815, 0.09500055", \
"0, 0.0002926, 0.0008778, 0.0014116, 0.0026569, 0.0049295, 0.0070195, 0.0090145, 0.0109695, 0.0129135, 0.0148885, 0.0171205, 0.0204015, 0.0234625, 0.0258105, 0.0317435, 0.03471", \
"0, 0.0003065, 0.0009195, 0.0014838, 0.0027984, 0.0052005, 0.0074152, 0.0095302, 0.0116042, 0.0136662, 0.0157692, 0.0181442, 0.0216052, 0.0248502, 0.0272882, 0.0333552, 0.0363887", \
"0, 0.00070165, 0.00210495, 0.00343005, 0.00654805, 0.01230205, 0.01771705, 0.02301505, 0.02831505, 0.03370305, 0.03933105, 0.04576405, 0.05506805, 0.06344905, 0.06944505, 0.08232805, 0.08876955", \
"0, 0.00166, 0.00498, 0.008082, 0.015288, 0.028795, 0.042052, 0.055458, 0.069183, 0.083363, 0.098305, 0.115364, 0.140024, 0.162336, 0.17812, 0.211841, 0.2287015", \
"0, 0.002799, 0.008397, 0.013548, 0.025633, 0.048966, 0.072469, 0.096489, 0.121167, 0.146691, 0.173601, 0.204338, 0.24871, 0.288524, 0.317165, 0.377303, 0.407372", \
"0, 0.003858, 0.011574, 0.018677, 0.03556, 0.068847, 0.102695, 0.137337, 0.172936, 0.209762, 0.248564, 0.292918, 0.356761, 0.414651, 0.455729, 0.540814, 0.5833565", \
"0, 0.0064535, 0.0193605, 0.0314075, 0.0608795, 0.1203115, 0.1810205, 0.2431865, 0.3070755, 0.3731645, 0.4428275, 0.5222195, 0.6365745, 0.7400525, 0.8132325, 0.9648435, 1.040649", \
"0, 0.008953, 0.026859, 0.043878, 0.086163, 0.171904, 0.25952, 0.349219, 0.441424, 0.536807, 0.637346, 0.75165, 0.916575, 1.065825, 1.170525, 1.389465, 1.498935", \
"0, 0.0121525, 0.0364575, 0.0600015, 0.1190005, 0.2388315, 0.3612205, 0.4865775, 0.6154295, 0.7487275, 0.8891885, 1.048639, 1.278999, 1.486899, 1.632299, 1.9385, 2.0916", \
"0, 0.015358, 0.046074, 0.076207, 0.151943, 0.30576, 0.462976, 0.62398, 0.789449, 0.960632, 1.140982, 1.345632, 1.640882, 1.907192, 2.094892, 2.487882, 2.684377", \
"0, 0.021828, 0.065484, 0.10889, 0.218175, 0.44009, 0.666876, 0.899192, 1.137942, 1.384912, 1.645012, 1.940092, 2.368782, 2.749832, 3.019942, 3.586582, 3.869902");
    }

    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1") {
        area : 3.7536;
        always_on : true;
        cell_leakage_power : 0.002676718;
        leakage_power () {
            related_pg_pin : "KAPWR";
            when : "!A";
            value : 5.55399e-05;
        }
        leakage_power () {
            related_pg_pin : "VPB";
            when : "!A";
            value : -1.249e-08;
        }
        leakage_power () {
            related_pg_pin : "KAPWR";
            when : "A";
            value : 1.88334e-05;
        }
        leakage_power () {
            related_pg_pin : "VPB";
            when : "A";
            value : 0.005279076;
        }
        pg_pin ("KAPWR") {
            pg_type : "backup_power";
            voltage_name : "KAPWR";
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
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002783588;
            rise_capacitance : 0.002888151;
            fall_capacitance : 0.002679024;
            driver_waveform_rise : "lpflow_clkinvkapwr_1_A_rise";
            driver_waveform_fall : "lpflow_clkinvkapwr_1_A_fall";
        }
        pin ("Y") {
            direction : "output";
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            max_capacitance : 0.2196379;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_13x11") {
                    index_1 ("0.00500005, 0.0118237, 0.0121911, 0.0129438, 0.0334619, 0.0865686, 0.155373, 0.22407, 0.401908, 0.579746, 0.80981, 1.03987, 1.5");
                    index_2 ("0.0005, 0.001378562, 0.002589713, 0.003800865, 0.00714016, 0.01047945, 0.0196863, 0.02889315, 0.05427757, 0.07966198, 0.2196379");
                    values ("0.018819, 0.0230501, 0.0285559, 0.0339619, 0.0486748, 0.0632573, 0.103495, 0.143642, 0.254378, 0.365107, 0.975577", \
"0.0234489, 0.0282978, 0.0342822, 0.0399344, 0.0549543, 0.0696722, 0.110046, 0.150285, 0.26102, 0.37176, 0.981949", \
"0.0201337, 0.0245328, 0.0302581, 0.0357973, 0.0506957, 0.0653749, 0.105629, 0.145787, 0.256571, 0.367241, 0.977292", \
"0.0204762, 0.0248796, 0.0306129, 0.0361656, 0.0510554, 0.0657491, 0.106015, 0.146231, 0.256946, 0.36766, 0.978097", \
"0.0294126, 0.0346169, 0.0410173, 0.0469604, 0.0623687, 0.0772446, 0.117651, 0.157888, 0.268775, 0.37956, 0.990018", \
"0.0463551, 0.0540464, 0.0629536, 0.0707852, 0.0895879, 0.106311, 0.14875, 0.189488, 0.300437, 0.411133, 1.02206", \
"0.0621873, 0.0726345, 0.0844567, 0.0946047, 0.11797, 0.137886, 0.185407, 0.22845, 0.341216, 0.452145, 1.06286", \
"0.0749014, 0.0876833, 0.102107, 0.114285, 0.14193, 0.164937, 0.217976, 0.264291, 0.380839, 0.492762, 1.10327", \
"0.101094, 0.118802, 0.138745, 0.155551, 0.192898, 0.223207, 0.289941, 0.34544, 0.475965, 0.593988, 1.20921", \
"0.122516, 0.144029, 0.168402, 0.189125, 0.234771, 0.271357, 0.350862, 0.415069, 0.561155, 0.687717, 1.31489", \
"0.146469, 0.172098, 0.201381, 0.225895, 0.281012, 0.325185, 0.419633, 0.494275, 0.659775, 0.798782, 1.44911", \
"0.168131, 0.197157, 0.230184, 0.258396, 0.321413, 0.372259, 0.480016, 0.565028, 0.74878, 0.900336, 1.57902", \
"0.206794, 0.24114, 0.280917, 0.315121, 0.391755, 0.453587, 0.585688, 0.68861, 0.907576, 1.08275, 1.82454");
                }
                rise_transition ("delay_template_13x11") {
                    index_1 ("0.00500005, 0.0118237, 0.0121911, 0.0129438, 0.0334619, 0.0865686, 0.155373, 0.22407, 0.401908, 0.579746, 0.80981, 1.03987, 1.5");
                    index_2 ("0.0005, 0.001378562, 0.002589713, 0.003800865, 0.00714016, 0.01047945, 0.0196863, 0.02889315, 0.05427757, 0.07966198, 0.2196379");
                    values ("0.0135289, 0.0189247, 0.0264185, 0.033948, 0.0547064, 0.0755598, 0.132855, 0.190196, 0.348258, 0.506263, 1.37711", \
"0.0154695, 0.0208584, 0.0282118, 0.0355857, 0.0560624, 0.0766888, 0.133905, 0.191219, 0.349232, 0.507134, 1.37863", \
"0.0132949, 0.0186184, 0.0260444, 0.0335133, 0.0541869, 0.0749117, 0.132185, 0.189546, 0.347589, 0.505382, 1.37692", \
"0.0133682, 0.0186606, 0.0260694, 0.0335237, 0.054193, 0.0748838, 0.132181, 0.189549, 0.347626, 0.505631, 1.37608", \
"0.0169009, 0.0219229, 0.0287756, 0.0357362, 0.0553834, 0.0755625, 0.132256, 0.189501, 0.347642, 0.505519, 1.37689", \
"0.0263684, 0.0320656, 0.0393561, 0.046266, 0.0650389, 0.0837343, 0.136875, 0.19194, 0.347759, 0.505199, 1.3767", \
"0.0371223, 0.0438776, 0.0520671, 0.0595928, 0.0791402, 0.0977541, 0.148999, 0.20139, 0.351873, 0.506937, 1.37662", \
"0.046528, 0.0543046, 0.0636239, 0.0719932, 0.0927217, 0.112033, 0.163129, 0.214257, 0.360152, 0.511783, 1.37562", \
"0.0668808, 0.0777267, 0.0900544, 0.10052, 0.124758, 0.146524, 0.199959, 0.251365, 0.391751, 0.536095, 1.37972", \
"0.0839786, 0.0975907, 0.112427, 0.125272, 0.153896, 0.177709, 0.235041, 0.288462, 0.428763, 0.569316, 1.39157", \
"0.103565, 0.119888, 0.13813, 0.153364, 0.187404, 0.21522, 0.278528, 0.334661, 0.477765, 0.6171, 1.41762", \
"0.121087, 0.139673, 0.161115, 0.17896, 0.217735, 0.249276, 0.318136, 0.377454, 0.525025, 0.666264, 1.45227", \
"0.153359, 0.175992, 0.201837, 0.223376, 0.2721, 0.310161, 0.392191, 0.458771, 0.61831, 0.763289, 1.53718");
                }
                cell_fall ("delay_template_12x11") {
                    index_1 ("0.00500004, 0.0127947, 0.0131895, 0.0334708, 0.0865974, 0.155261, 0.224071, 0.401915, 0.57974, 0.809804, 1.03987, 1.5");
                    index_2 ("0.0005, 0.001378562, 0.002589713, 0.003800865, 0.00714016, 0.01047945, 0.0196863, 0.02889315, 0.05427757, 0.07966198, 0.2196379");
                    values ("0.0225088, 0.0273155, 0.0337118, 0.0399882, 0.0572519, 0.0744688, 0.121789, 0.169054, 0.299362, 0.429627, 1.14803", \
"0.026112, 0.0313891, 0.0381481, 0.0446762, 0.062173, 0.0794858, 0.126917, 0.174229, 0.304586, 0.434894, 1.15323", \
"0.0245522, 0.0300287, 0.0370297, 0.0436954, 0.0613802, 0.0787112, 0.126127, 0.173388, 0.303628, 0.433972, 1.15236", \
"0.030472, 0.0367631, 0.0445712, 0.0517989, 0.0703564, 0.0880715, 0.135853, 0.183275, 0.313687, 0.444008, 1.16253", \
"0.0414346, 0.0500265, 0.0603176, 0.0695166, 0.0917891, 0.111698, 0.162072, 0.210215, 0.341042, 0.471521, 1.19003", \
"0.050029, 0.0611827, 0.0742511, 0.0856853, 0.112705, 0.136046, 0.192116, 0.243009, 0.375985, 0.506751, 1.22543", \
"0.0556676, 0.068991, 0.0844117, 0.0978997, 0.12916, 0.155717, 0.217864, 0.272383, 0.409876, 0.541752, 1.26077", \
"0.0638843, 0.0816693, 0.102193, 0.120039, 0.16068, 0.194525, 0.271328, 0.335874, 0.489154, 0.62803, 1.35246", \
"0.0674159, 0.0887046, 0.113342, 0.134561, 0.183183, 0.223219, 0.312831, 0.386674, 0.557091, 0.70585, 1.44379", \
"0.0685217, 0.0934799, 0.122462, 0.147501, 0.204861, 0.251696, 0.356098, 0.441097, 0.632261, 0.79491, 1.55948", \
"0.0671821, 0.0954229, 0.128176, 0.156222, 0.220855, 0.274036, 0.39128, 0.486324, 0.697278, 0.873374, 1.67024", \
"0.0601487, 0.0936633, 0.132458, 0.166351, 0.243304, 0.306768, 0.446853, 0.559227, 0.80607, 1.00761, 1.87548");
                }
                fall_transition ("delay_template_12x11") {
                    index_1 ("0.00500004, 0.0127947, 0.0131895, 0.0334708, 0.0865974, 0.155261, 0.224071, 0.401915, 0.57974, 0.809804, 1.03987, 1.5");
                    index_2 ("0.0005, 0.001378562, 0.002589713, 0.003800865, 0.00714016, 0.01047945, 0.0196863, 0.02889315, 0.05427757, 0.07966198, 0.2196379");
                    values ("0.0137142, 0.019645, 0.0278498, 0.0360746, 0.0587461, 0.0813634, 0.143779, 0.206227, 0.378555, 0.551012, 1.50051", \
"0.0149249, 0.0208381, 0.0289707, 0.0370782, 0.059703, 0.0823076, 0.144744, 0.20721, 0.379637, 0.551605, 1.50155", \
"0.0142038, 0.0200169, 0.0280275, 0.036124, 0.0584684, 0.0810741, 0.143354, 0.206021, 0.378105, 0.550302, 1.49895", \
"0.0172129, 0.0229876, 0.0307862, 0.0385156, 0.0601006, 0.0820172, 0.143773, 0.206087, 0.378022, 0.550147, 1.49936", \
"0.0260156, 0.0326926, 0.0411078, 0.0490373, 0.070133, 0.0908742, 0.149177, 0.209242, 0.379233, 0.550882, 1.49943", \
"0.0358517, 0.043853, 0.0535404, 0.062383, 0.0846692, 0.1058, 0.16229, 0.219634, 0.384096, 0.553353, 1.50093", \
"0.0443436, 0.0536478, 0.0647347, 0.0744218, 0.0985986, 0.120465, 0.177749, 0.233928, 0.39337, 0.55832, 1.50104", \
"0.0628642, 0.0751731, 0.0894058, 0.101567, 0.130349, 0.155482, 0.217056, 0.274361, 0.428834, 0.586159, 1.50706", \
"0.0785488, 0.093387, 0.110319, 0.124885, 0.158074, 0.186423, 0.253691, 0.313626, 0.469781, 0.623588, 1.51973", \
"0.0965724, 0.114083, 0.134073, 0.15114, 0.189732, 0.222383, 0.296377, 0.361375, 0.522363, 0.677324, 1.54861", \
"0.113032, 0.132894, 0.155386, 0.174731, 0.218586, 0.254647, 0.336003, 0.40494, 0.573644, 0.729883, 1.58906", \
"0.14298, 0.166684, 0.193619, 0.21674, 0.269054, 0.312334, 0.407288, 0.485736, 0.669818, 0.833686, 1.68579");
                }
                receiver_capacitance1_rise ("receiver_template_12x11") {
                    index_1 ("0.00500004, 0.0127947, 0.0131895, 0.0334708, 0.0865974, 0.155261, 0.224071, 0.401915, 0.57974, 0.809804, 1.03987, 1.5");
                    index_2 ("0.0005, 0.001378562, 0.002589713, 0.003800865, 0.00714016, 0.01047945, 0.0196863, 0.02889315, 0.05427757, 0.07966198, 0.2196379");
                    values ("0.002551589, 0.002684089, 0.002789189, 0.002866122, 0.002961722, 0.003003267, 0.0030378, 0.003067911, 0.003074111, 0.003081478, 0.003090478", \
"0.002647122, 0.002754533, 0.002854544, 0.002911611, 0.003001156, 0.003043356, 0.003090733, 0.003115111, 0.003127844, 0.0031349, 0.003144156", \
"0.002707378, 0.002782933, 0.002859756, 0.002914633, 0.003002144, 0.003045967, 0.003096189, 0.003116344, 0.003135422, 0.003142856, 0.0031519", \
"0.002903789, 0.002933956, 0.002968978, 0.002997967, 0.003051122, 0.003081944, 0.0031214, 0.003137856, 0.003155533, 0.003161933, 0.003170789", \
"0.003071367, 0.003074678, 0.003081056, 0.003087844, 0.003104411, 0.003117411, 0.003139078, 0.003150322, 0.003163322, 0.003168467, 0.003176167", \
"0.003154411, 0.003147467, 0.003142967, 0.003141411, 0.003141767, 0.003144789, 0.003153733, 0.003159011, 0.003168522, 0.003171678, 0.003178722", \
"0.003199444, 0.003187144, 0.003177356, 0.003171778, 0.003164744, 0.003162711, 0.0031639, 0.003166956, 0.0031716, 0.003174411, 0.003179378", \
"0.003272267, 0.003254078, 0.003236933, 0.003224989, 0.003205478, 0.003194978, 0.003182967, 0.003180411, 0.003179422, 0.003179667, 0.003181289", \
"0.003312978, 0.003292144, 0.003273333, 0.003259767, 0.003235256, 0.003220911, 0.003201489, 0.003192867, 0.003185622, 0.003183978, 0.003183167", \
"0.003349856, 0.003323689, 0.003302822, 0.003288356, 0.003262233, 0.003245811, 0.003220344, 0.003208133, 0.003194367, 0.003189967, 0.003184911", \
"0.003381678, 0.003348933, 0.003323911, 0.003308333, 0.003281444, 0.003263956, 0.003235678, 0.003220911, 0.0032031, 0.003195878, 0.003187233", \
"0.003436267, 0.003391556, 0.003357922, 0.003337911, 0.003307222, 0.003289667, 0.003259244, 0.003241511, 0.003217389, 0.0032069, 0.003191511");
                }
                receiver_capacitance1_fall ("receiver_template_13x11") {
                    index_1 ("0.00500005, 0.0118237, 0.0121911, 0.0129438, 0.0334619, 0.0865686, 0.155373, 0.22407, 0.401908, 0.579746, 0.80981, 1.03987, 1.5");
                    index_2 ("0.0005, 0.001378562, 0.002589713, 0.003800865, 0.00714016, 0.01047945, 0.0196863, 0.02889315, 0.05427757, 0.07966198, 0.2196379");
                    values ("0.0021642, 0.002201411, 0.002228533, 0.0022582, 0.002282656, 0.002291633, 0.0022898, 0.002307233, 0.002303544, 0.002300878, 0.002303189", \
"0.002203178, 0.002237489, 0.002266367, 0.002280056, 0.0023017, 0.002312067, 0.002323578, 0.002333567, 0.002332244, 0.002335033, 0.002337467", \
"0.002234456, 0.002255467, 0.002274367, 0.002286967, 0.002307111, 0.002316978, 0.002329389, 0.002334011, 0.002338933, 0.002340722, 0.002343467", \
"0.002238222, 0.002258356, 0.002276644, 0.002288556, 0.002308222, 0.002318222, 0.002330111, 0.002335, 0.002340067, 0.002341733, 0.002344322", \
"0.002296622, 0.002304567, 0.0023128, 0.002319, 0.002330078, 0.0023364, 0.002345367, 0.002349433, 0.002353778, 0.0023555, 0.002357967", \
"0.002335011, 0.002336978, 0.002339367, 0.0023413, 0.002345278, 0.002348233, 0.002353067, 0.002355667, 0.002358944, 0.002360378, 0.002362556", \
"0.002351567, 0.002351244, 0.002351489, 0.002351789, 0.002352978, 0.002354044, 0.002356289, 0.0023578, 0.002360078, 0.002361278, 0.002363111", \
"0.002359989, 0.002358778, 0.002357978, 0.002357611, 0.002357378, 0.002357611, 0.002358467, 0.002359289, 0.002360867, 0.002361644, 0.002363244", \
"0.002372044, 0.0023698, 0.002367544, 0.002366311, 0.002364167, 0.002363311, 0.002362589, 0.002362344, 0.002362311, 0.002362589, 0.002363433", \
"0.002378911, 0.002376233, 0.002373667, 0.002371889, 0.002368733, 0.002367233, 0.002365322, 0.002364633, 0.002363756, 0.0023635, 0.002363611", \
"0.0023847, 0.002381811, 0.002378967, 0.002376911, 0.002373033, 0.002370978, 0.002368189, 0.002366889, 0.002365311, 0.0023647, 0.002364", \
"0.002388511, 0.002385656, 0.002382678, 0.002380367, 0.002376278, 0.002374, 0.002370533, 0.002368867, 0.002366722, 0.002365811, 0.002364411", \
"0.002393667, 0.0023909, 0.002387878, 0.002385589, 0.002381178, 0.0023784, 0.002374078, 0.002371722, 0.002369, 0.002367633, 0.002365444");
                }
                receiver_capacitance2_rise ("receiver_template_12x11") {
                    index_1 ("0.00500004, 0.0127947, 0.0131895, 0.0334708, 0.0865974, 0.155261, 0.224071, 0.401915, 0.57974, 0.809804, 1.03987, 1.5");
                    index_2 ("0.0005, 0.001378562, 0.002589713, 0.003800865, 0.00714016, 0.01047945, 0.0196863, 0.02889315, 0.05427757, 0.07966198, 0.2196379");
                    values ("0.002721019, 0.002723111, 0.0027265, 0.002719722, 0.002686519, 0.002664167, 0.002634426, 0.002623074, 0.002609981, 0.002603796, 0.002597704", \
"0.003053833, 0.002920056, 0.002819093, 0.002756685, 0.002669204, 0.002627389, 0.002579593, 0.002562611, 0.002543574, 0.00253763, 0.002528852", \
"0.002910648, 0.002853852, 0.002797148, 0.002751019, 0.002675815, 0.002635907, 0.00258837, 0.002568315, 0.002550389, 0.002544574, 0.002535963", \
"0.003088352, 0.00297363, 0.002876056, 0.002809407, 0.002705648, 0.002650815, 0.002585926, 0.002559926, 0.002533093, 0.002523148, 0.002509852", \
"0.003507537, 0.003251167, 0.003064056, 0.002954407, 0.002804259, 0.002727352, 0.002633278, 0.002591907, 0.002548481, 0.002532241, 0.002507259", \
"0.00381687, 0.003650722, 0.00335613, 0.003188574, 0.002947722, 0.002833648, 0.002695963, 0.002641167, 0.002575167, 0.002550278, 0.002513074", \
"0.003763981, 0.003770093, 0.003639148, 0.003419778, 0.003103963, 0.002950833, 0.002766315, 0.002687407, 0.002602333, 0.002568185, 0.002520241", \
"0.003646352, 0.003676333, 0.003703759, 0.003709889, 0.003475167, 0.003234741, 0.002943148, 0.002816093, 0.002674093, 0.002620611, 0.002538704", \
"0.003579093, 0.003615944, 0.003645722, 0.003668204, 0.003672907, 0.003497407, 0.003105667, 0.002935, 0.002743111, 0.002669796, 0.002559037", \
"0.003515963, 0.003563, 0.003599352, 0.003622167, 0.0036635, 0.00366037, 0.003301759, 0.003085148, 0.002831111, 0.002729944, 0.002582315", \
"0.003462981, 0.003520593, 0.003563389, 0.003589056, 0.00363413, 0.003659648, 0.003497167, 0.003224407, 0.002917759, 0.002793037, 0.002607111", \
"0.003372889, 0.003448648, 0.003503796, 0.003540037, 0.003591537, 0.003621204, 0.003650556, 0.003497, 0.003082333, 0.002910778, 0.002652963");
                }
                receiver_capacitance2_fall ("receiver_template_13x11") {
                    index_1 ("0.00500005, 0.0118237, 0.0121911, 0.0129438, 0.0334619, 0.0865686, 0.155373, 0.22407, 0.401908, 0.579746, 0.80981, 1.03987, 1.5");
                    index_2 ("0.0005, 0.001378562, 0.002589713, 0.003800865, 0.00714016, 0.01047945, 0.0196863, 0.02889315, 0.05427757, 0.07966198, 0.2196379");
                    values ("0.002842296, 0.00285837, 0.002874852, 0.002879574, 0.002889852, 0.002896037, 0.002898889, 0.002900481, 0.002902907, 0.002902981, 0.002904537", \
"0.002979778, 0.002936963, 0.002917167, 0.002907778, 0.002896148, 0.002891889, 0.002886944, 0.002884889, 0.002886315, 0.002882444, 0.00288187", \
"0.002868389, 0.00287213, 0.00287963, 0.002882722, 0.00288163, 0.002883556, 0.002880815, 0.002880833, 0.002881463, 0.002883333, 0.002882259", \
"0.002877907, 0.0028775, 0.002881222, 0.002881722, 0.002885037, 0.002884907, 0.002882167, 0.002884722, 0.002880444, 0.00288137, 0.002883889", \
"0.003068296, 0.003010815, 0.002971222, 0.002949704, 0.002922704, 0.002912315, 0.00289613, 0.002890056, 0.002885593, 0.002883481, 0.002880352", \
"0.003506315, 0.003323704, 0.003195315, 0.003124648, 0.003030556, 0.002986037, 0.002937352, 0.002919185, 0.002898111, 0.002890556, 0.002882667", \
"0.003975389, 0.003677093, 0.003464444, 0.003339741, 0.003166352, 0.003088037, 0.00299637, 0.002959648, 0.002921833, 0.002905537, 0.002887796", \
"0.00432163, 0.004009593, 0.003699648, 0.003534333, 0.003296074, 0.00318587, 0.00305487, 0.003000574, 0.002945204, 0.002923093, 0.002892648", \
"0.004449185, 0.004431241, 0.00429287, 0.0040195, 0.003603444, 0.003422148, 0.003197537, 0.003103315, 0.003001815, 0.00296137, 0.002907611", \
"0.004448148, 0.004451833, 0.004442704, 0.004379444, 0.003889019, 0.003633648, 0.003331889, 0.003201963, 0.003058037, 0.003002148, 0.002921481", \
"0.004447833, 0.004448111, 0.004452574, 0.004451222, 0.004293759, 0.003904796, 0.00349713, 0.003324278, 0.003127315, 0.00305313, 0.002940852", \
"0.004444833, 0.004448815, 0.004450222, 0.004452722, 0.004428444, 0.004228444, 0.003646944, 0.003438889, 0.003197704, 0.003100778, 0.002960148", \
"0.004440259, 0.004443241, 0.00444937, 0.004446981, 0.004454, 0.004440333, 0.00397337, 0.003652241, 0.003331093, 0.003193389, 0.0029945");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "KAPWR";
                rise_power ("power_template_13x11") {
                    index_1 ("0.00500005, 0.0118237, 0.0121911, 0.0129438, 0.0334619, 0.0865686, 0.155373, 0.22407, 0.401908, 0.579746, 0.80981, 1.03987, 1.5");
                    index_2 ("0.0005, 0.001378562, 0.002589713, 0.003800865, 0.00714016, 0.01047945, 0.0196863, 0.02889315, 0.05427757, 0.07966198, 0.2196379");
                    values ("0.009705834, 0.009825478, 0.009926129, 0.009913037, 0.009936023, 0.009937228, 0.009943122, 0.009906716, 0.009886288, 0.00983418, 0.009480135", \
"0.009524592, 0.00969541, 0.009779969, 0.009846797, 0.009899303, 0.009915268, 0.009920082, 0.009879356, 0.009864688, 0.00979638, 0.009481935", \
"0.009442854, 0.0096073, 0.009741269, 0.009819257, 0.009906503, 0.009928228, 0.009919182, 0.009901496, 0.009855688, 0.00978918, 0.009492735", \
"0.009423468, 0.009586924, 0.009722189, 0.009801797, 0.009894443, 0.009918868, 0.009912162, 0.009884036, 0.009853888, 0.00979998, 0.009456735", \
"0.009201096, 0.009329704, 0.009455699, 0.009540797, 0.009665123, 0.009734548, 0.009795702, 0.009799796, 0.009774688, 0.00973158, 0.009469335", \
"0.009073872, 0.009142738, 0.009227225, 0.009304457, 0.009477383, 0.009574168, 0.009659982, 0.009670736, 0.009657688, 0.00960558, 0.009366735", \
"0.009088596, 0.009117142, 0.009160499, 0.009208877, 0.009326903, 0.009441148, 0.009636042, 0.009700256, 0.009592888, 0.00953718, 0.009307335", \
"0.009154008, 0.009158038, 0.009175637, 0.009196817, 0.009279743, 0.009357628, 0.009558102, 0.009680816, 0.009726088, 0.00950658, 0.009159735", \
"0.00940545, 0.009364534, 0.009335513, 0.009319397, 0.009318803, 0.009350068, 0.009438942, 0.009580916, 0.009807088, 0.00985938, 0.009073335", \
"0.009715302, 0.009638332, 0.009569837, 0.009525497, 0.009461183, 0.009443128, 0.009445422, 0.009519356, 0.009846688, 0.00993138, 0.008934735", \
"0.01016539, 0.01004286, 0.009930629, 0.009853637, 0.009720743, 0.009649228, 0.009585462, 0.009584516, 0.009729688, 0.00995838, 0.009910335", \
"0.01064916, 0.01048698, 0.01033311, 0.0102248, 0.01002962, 0.009915088, 0.009760242, 0.009679915, 0.009758488, 0.00997278, 0.01022174", \
"0.01168344, 0.01144364, 0.01121295, 0.01104506, 0.01073666, 0.01053969, 0.0102286, 0.01007934, 0.009952888, 0.00999258, 0.01056734");
                }
                fall_power ("power_template_12x11") {
                    index_1 ("0.00500004, 0.0127947, 0.0131895, 0.0334708, 0.0865974, 0.155261, 0.224071, 0.401915, 0.57974, 0.809804, 1.03987, 1.5");
                    index_2 ("0.0005, 0.001378562, 0.002589713, 0.003800865, 0.00714016, 0.01047945, 0.0196863, 0.02889315, 0.05427757, 0.07966198, 0.2196379");
                    values ("-0.002246832, -0.002123136, -0.002113974, -0.00201015, -0.001966932, -0.001948878, -0.002008782, -0.001922634, -0.001992564, -0.001990188, -0.001986264", \
"-0.002543976, -0.002414214, -0.002244492, -0.002202048, -0.002098314, -0.002052504, -0.002001006, -0.00195039, -0.00195984, -0.001952388, -0.001941318", \
"-0.00266544, -0.002437362, -0.00224478, -0.002130408, -0.001989144, -0.00193779, -0.001899972, -0.001892376, -0.001896822, -0.001900656, -0.001907568", \
"-0.003146346, -0.002943558, -0.002733354, -0.00258147, -0.002335014, -0.002211066, -0.00206955, -0.00201627, -0.001963908, -0.001946394, -0.00192312", \
"-0.003469932, -0.003345138, -0.003190878, -0.003060936, -0.002791674, -0.002616174, -0.002356866, -0.002234592, -0.00209349, -0.00203805, -0.001956762", \
"-0.003544254, -0.003472272, -0.003373632, -0.003282048, -0.003065454, -0.00289485, -0.002599452, -0.002436318, -0.002225106, -0.002134134, -0.001995768", \
"-0.00352656, -0.003485556, -0.003424032, -0.003361662, -0.003195378, -0.003052944, -0.002765088, -0.002585772, -0.002334096, -0.002217852, -0.002031516", \
"-0.003351816, -0.003362868, -0.003357198, -0.003339954, -0.003274416, -0.003196764, -0.002991222, -0.002824722, -0.002542104, -0.00238941, -0.002112516", \
"-0.003096432, -0.003143646, -0.003180996, -0.003199104, -0.003199554, -0.003173292, -0.003051612, -0.002931732, -0.002667096, -0.002506968, -0.002180628", \
"-0.002701404, -0.002796552, -0.002880918, -0.002933118, -0.003007962, -0.003031272, -0.003018384, -0.002952828, -0.002753478, -0.002600856, -0.002246778", \
"-0.002263446, -0.00240111, -0.002526318, -0.00261369, -0.002760552, -0.002831274, -0.00289854, -0.002885886, -0.002763396, -0.002641374, -0.002293704", \
"-0.001305177, -0.001513494, -0.001720419, -0.001870956, -0.002137698, -0.00230211, -0.002530098, -0.00262269, -0.002656998, -0.002603682, -0.002339946");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPB";
                rise_power ("power_template_13x11") {
                    index_1 ("0.00500005, 0.0118237, 0.0121911, 0.0129438, 0.0334619, 0.0865686, 0.155373, 0.22407, 0.401908, 0.579746, 0.80981, 1.03987, 1.5");
                    index_2 ("0.0005, 0.001378562, 0.002589713, 0.003800865, 0.00714016, 0.01047945, 0.0196863, 0.02889315, 0.05427757, 0.07966198, 0.2196379");
                    values ("-0.0004373299, -0.0004431332, -0.0001793112, -0.0004386926, -0.0004372239, -0.0004389232, -0.000184839, -0.000439388, -0.0002240438, -0.0001883198, -0.000188899", \
"-0.0004428128, -0.0003224108, -0.000441776, -0.0003271395, -0.0003292167, -0.0003303976, -0.0003303744, -0.0004402628, -0.0003322058, -0.0003326006, -0.0003331528", \
"-0.0004308232, -0.0004308808, -0.0004315055, -0.0004222859, -0.000422115, -0.0004208767, -0.0004212045, -0.0004321991, -0.0004245893, -0.0004197821, -0.0004200013", \
"-0.0004302058, -0.0004299539, -0.0004307927, -0.0004244801, -0.0004247592, -0.0004229485, -0.0004233861, -0.0004320461, -0.0004271057, -0.0004221563, -0.0004230271", \
"-0.0004335846, -0.0004356942, -0.0004336836, -0.0004320763, -0.000428885, -0.0004308866, -0.0004296106, -0.0004290619, -0.000431406, -0.0004303608, -0.0004313505", \
"-0.0004306059, -0.0004314915, -0.000433036, -0.000434683, -0.0004373489, -0.0004369944, -0.0004325072, -0.0004317389, -0.0004320886, -0.0004316554, -0.0004331436", \
"-0.0004301221, -0.0004307539, -0.0004309142, -0.000431411, -0.0004332454, -0.0004355315, -0.0004378663, -0.0004364211, -0.0004320693, -0.0004327863, -0.0004321361", \
"-0.0004301638, -0.0004303943, -0.0004303547, -0.0004304268, -0.0004314602, -0.0004327419, -0.0004371234, -0.0004378976, -0.0004349912, -0.0004319282, -0.0004325218", \
"-0.0004305661, -0.0004307785, -0.0004305033, -0.0004303269, -0.0004302011, -0.0004302121, -0.000432178, -0.0004352617, -0.0004377698, -0.0004368489, -0.0004332089", \
"-0.0004307487, -0.0004309594, -0.0004306337, -0.0004303368, -0.0004300599, -0.0004300871, -0.0004312395, -0.0004321812, -0.000436907, -0.0004377609, -0.000430764", \
"-0.0004309945, -0.0004312161, -0.0004309192, -0.0004307591, -0.000429863, -0.0004298093, -0.0004300438, -0.0004308308, -0.0004337386, -0.0004371198, -0.0004355392", \
"-0.0004309956, -0.0004315033, -0.0004311147, -0.000430573, -0.0004299992, -0.0004301524, -0.000430279, -0.0004303785, -0.000431967, -0.0004357208, -0.0004369736", \
"-0.0004309058, -0.0004314082, -0.0004311996, -0.0004309586, -0.0004303758, -0.0004300197, -0.0004297378, -0.0004302406, -0.0004307493, -0.0004321128, -0.0004377399");
                }
                fall_power ("power_template_12x11") {
                    index_1 ("0.00500004, 0.0127947, 0.0131895, 0.0334708, 0.0865974, 0.155261, 0.224071, 0.401915, 0.57974, 0.809804, 1.03987, 1.5");
                    index_2 ("0.0005, 0.001378562, 0.002589713, 0.003800865, 0.00714016, 0.01047945, 0.0196863, 0.02889315, 0.05427757, 0.07966198, 0.2196379");
                    values ("0.000447918, 0.0004477937, 0.0002306848, 0.0004442007, 0.0004439195, 0.0004449433, 0.0002111726, 0.0004468888, 0.0002130678, 0.0002142403, 0.0002146366", \
"0.0004481393, 0.0003426754, 0.0004467009, 0.0003485341, 0.0003507766, 0.0003526014, 0.0003543013, 0.0004465305, 0.0003554387, 0.0003558948, 0.0003559131", \
"0.0004362775, 0.0004376886, 0.0004375553, 0.0004385091, 0.0004274874, 0.0004254692, 0.0004252035, 0.0004390499, 0.0004292083, 0.0004211972, 0.0004215718", \
"0.0004353646, 0.0004374147, 0.0004360754, 0.0004355316, 0.0004347501, 0.0004373381, 0.000436806, 0.0004359824, 0.000438343, 0.0004358111, 0.0004355", \
"0.0004373923, 0.000437835, 0.0004369187, 0.0004381858, 0.0004385347, 0.0004385613, 0.0004378169, 0.0004383577, 0.0004379661, 0.0004376661, 0.0004368564", \
"0.0004387646, 0.0004392991, 0.0004360158, 0.0004387067, 0.000438917, 0.0004367188, 0.0004383648, 0.0004384863, 0.0004376645, 0.0004379495, 0.0004375124", \
"0.0004389236, 0.0004388426, 0.0004393717, 0.0004390908, 0.0004368441, 0.0004379957, 0.0004381856, 0.0004385842, 0.0004371324, 0.0004376245, 0.0004376212", \
"0.0004386848, 0.0004398223, 0.0004405765, 0.0004403334, 0.0004396492, 0.0004385508, 0.0004388812, 0.0004375933, 0.0004374682, 0.0004374599, 0.000437993", \
"0.0004381795, 0.0004400083, 0.0004406418, 0.000440811, 0.0004408846, 0.0004400491, 0.0004390727, 0.0004385282, 0.0004386516, 0.000438017, 0.000438111", \
"0.0004377075, 0.0004393815, 0.0004403661, 0.0004411383, 0.0004413703, 0.0004411073, 0.0004402389, 0.0004395955, 0.0004386642, 0.0004390376, 0.0004380086", \
"0.0004372841, 0.0004389599, 0.0004396457, 0.0004403117, 0.0004413826, 0.0004413212, 0.0004405411, 0.0004400328, 0.0004389828, 0.0004389657, 0.0004382716", \
"0.0004364715, 0.0004374237, 0.0004382949, 0.000439096, 0.0004403865, 0.0004411135, 0.0004412012, 0.0004404733, 0.0004389358, 0.0004384058, 0.0004386354");
                }
            }
        }
    }
}
