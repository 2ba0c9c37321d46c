library ("uftex_hd__tt_025C_1v80") {
    /* Written by uftex from its own ngspice runs of sky130_fd_sc_hd cells, on the kit's own netlists.
       Units, thresholds, slew derate, voltage map, process and tree type are read from
       sky130_fd_sc_hd__tt_025C_1v80 of the installed sky130_fd_sc_hd.
       Cell names are the kit's. Each area is the SIZE of the cell's macro in sky130_fd_sc_hd.lef,
       because ngspice gives none.
    */
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000000, "pf");
    input_threshold_pct_rise : 50.0000000000;
    input_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    default_max_transition : 1.5000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_output_pin_cap : 0.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    voltage_map ("VSS", 0.0000000000);
    voltage_map ("KAPWR", 1.8000000000);
    voltage_map ("LOWLVPWR", 1.8000000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VPWRIN", 1.8000000000);
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        temperature : 25.0000000000;
        voltage : 1.8000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("delay_15x16") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16");
    }
    power_lut_template ("energy_15x16") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16");
    }
    cell ("sky130_fd_sc_hd__inv_2") {
        area : 3.7536000000;
        cell_leakage_power : 0.0094263285;
        leakage_power () {
            value : 0.0069235243;
            when : "!A";
        }
        leakage_power () {
            value : 0.0119291327;
            when : "A";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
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
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0041125594;
            rise_capacitance : 0.0041132508;
            fall_capacitance : 0.0041118680;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.2823043260;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_15x16") {
                    index_1 ("0.0100000000, 0.0187073128, 0.0349963551, 0.0654687761, 0.0895447082, 0.1224744870, 0.1675140860, 0.2291168540, 0.3133738410, 0.4286160640, 0.5862382450, 0.8018254780, 1.0966942200, 1.2825916500, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011039221, 0.0016402977, 0.0024372882, 0.0036215218, 0.0053811528, 0.0079957563, 0.0118807476, 0.0176533849, 0.0262308407, 0.0389759249, 0.0579136118, 0.0860527733, 0.1278642370, 0.1899911240, 0.2823043260");
                    values ("0.0092949936, 0.0095063671, 0.0096600497, 0.0098446476, 0.0100501136, 0.0102592617, 0.0104487756, 0.0106116910, 0.0107415023, 0.0108395617, 0.0109085328, 0.0109573342, 0.0109896216, 0.0110111249, 0.0110229275, 0.0110287804", \
                            "0.0091450269, 0.0092885405, 0.0093991433, 0.0095413198, 0.0097159162, 0.0099172539, 0.0101323306, 0.0103395220, 0.0105191642, 0.0106708817, 0.0107854642, 0.0108702954, 0.0109294342, 0.0109708535, 0.0109966963, 0.0110126885", \
                            "0.0090631198, 0.0091531640, 0.0092250243, 0.0093215272, 0.0094470757, 0.0096045499, 0.0097931259, 0.0100054878, 0.0102205521, 0.0104150140, 0.0105843130, 0.0107205868, 0.0108212838, 0.0108945567, 0.0109440076, 0.0109776552", \
                            "0.0090593481, 0.0091065453, 0.0091462248, 0.0092032889, 0.0092808690, 0.0093852003, 0.0095200716, 0.0096877112, 0.0098873540, 0.0101007571, 0.0103095396, 0.0104919192, 0.0106449364, 0.0107655800, 0.0108526549, 0.0109148020", \
                            "0.0090952572, 0.0091245702, 0.0091526734, 0.0091889763, 0.0092445983, 0.0093222327, 0.0094275488, 0.0095648419, 0.0097369299, 0.0099375138, 0.0101437526, 0.0103542106, 0.0105285309, 0.0106723425, 0.0107883720, 0.0108654504", \
                            "0.0091647130, 0.0091773452, 0.0091882015, 0.0092108884, 0.0092442171, 0.0092972556, 0.0093721590, 0.0094768804, 0.0096151122, 0.0097892691, 0.0099903294, 0.0102002933, 0.0103981227, 0.0105609313, 0.0106969408, 0.0108020590", \
                            "0.0092803559, 0.0092749882, 0.0092745075, 0.0092767070, 0.0092911359, 0.0093174757, 0.0093628734, 0.0094326187, 0.0095340169, 0.0096714111, 0.0098461371, 0.0100458764, 0.0102415820, 0.0104423870, 0.0105972374, 0.0107225868", \
                            "0.0094595036, 0.0094363570, 0.0094209109, 0.0094078914, 0.0093973577, 0.0093995485, 0.0094086957, 0.0094442427, 0.0095044652, 0.0096003494, 0.0097346571, 0.0099074707, 0.0101040761, 0.0103038271, 0.0104725363, 0.0106249145", \
                            "0.0097349915, 0.0096880336, 0.0096564447, 0.0096234011, 0.0095883109, 0.0095569806, 0.0095346104, 0.0095283760, 0.0095453663, 0.0095920498, 0.0096780173, 0.0098065723, 0.0099748733, 0.0101659222, 0.0103381342, 0.0105092150", \
                            "0.0101496437, 0.0100721358, 0.0100191459, 0.0099593653, 0.0098955661, 0.0098303616, 0.0097656200, 0.0097134649, 0.0096769692, 0.0096713290, 0.0096976758, 0.0097694005, 0.0098883786, 0.0100490141, 0.0102309947, 0.0104124689", \
                            "0.0107664926, 0.0106475004, 0.0105665835, 0.0104768644, 0.0103728307, 0.0102640144, 0.0101520576, 0.0100425800, 0.0099476282, 0.0098733425, 0.0098280987, 0.0098279117, 0.0098785206, 0.0099831532, 0.0101319599, 0.0103022230", \
                            "0.0116688474, 0.0114970581, 0.0113787205, 0.0112436029, 0.0110903569, 0.0109270131, 0.0107524098, 0.0105777800, 0.0104015371, 0.0102475513, 0.0101164287, 0.0100298346, 0.0099897638, 0.0100110613, 0.0100941004, 0.0102254673", \
                            "0.0129759766, 0.0127376543, 0.0125710121, 0.0123784702, 0.0121571331, 0.0119203372, 0.0116677759, 0.0114050692, 0.0111391052, 0.0108767387, 0.0106400091, 0.0104350430, 0.0102789712, 0.0101854254, 0.0101677904, 0.0102226984", \
                            "0.0138282930, 0.0135511488, 0.0133575684, 0.0131273495, 0.0128673160, 0.0125825625, 0.0122805711, 0.0119642195, 0.0116433345, 0.0113176179, 0.0110142352, 0.0107325437, 0.0105177711, 0.0103532076, 0.0102696110, 0.0102680508", \
                            "0.0148439061, 0.0145275530, 0.0143016803, 0.0140342583, 0.0137244375, 0.0133868615, 0.0130259040, 0.0126531101, 0.0122635072, 0.0118753667, 0.0114883229, 0.0111416029, 0.0108306054, 0.0105914826, 0.0104291058, 0.0103589070");
                }
                fall_power ("energy_15x16") {
                    index_1 ("0.0100000000, 0.0187073128, 0.0349963551, 0.0654687761, 0.0895447082, 0.1224744870, 0.1675140860, 0.2291168540, 0.3133738410, 0.4286160640, 0.5862382450, 0.8018254780, 1.0966942200, 1.2825916500, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011039221, 0.0016402977, 0.0024372882, 0.0036215218, 0.0053811528, 0.0079957563, 0.0118807476, 0.0176533849, 0.0262308407, 0.0389759249, 0.0579136118, 0.0860527733, 0.1278642370, 0.1899911240, 0.2823043260");
                    values ("-0.0038006896, -0.0035772732, -0.0034270242, -0.0032632042, -0.0031029340, -0.0029630996, -0.0028525534, -0.0027711010, -0.0027136760, -0.0026723973, -0.0026455220, -0.0026271465, -0.0026147856, -0.0026064003, -0.0026007466, -0.0025961809", \
                            "-0.0041272599, -0.0039224190, -0.0037720735, -0.0035928095, -0.0033981168, -0.0032093851, -0.0030446611, -0.0029131769, -0.0028150707, -0.0027448753, -0.0026952249, -0.0026615105, -0.0026384759, -0.0026227775, -0.0026121219, -0.0026041394", \
                            "-0.0043914073, -0.0042340256, -0.0041093284, -0.0039470583, -0.0037503525, -0.0035353140, -0.0033236994, -0.0031353576, -0.0029824620, -0.0028662603, -0.0027816530, -0.0027217274, -0.0026784239, -0.0026497558, -0.0026301954, -0.0026168247", \
                            "-0.0045365705, -0.0044389885, -0.0043559942, -0.0042381236, -0.0040822379, -0.0038871914, -0.0036655250, -0.0034397177, -0.0032328583, -0.0030597397, -0.0029245406, -0.0028240528, -0.0027518148, -0.0027003332, -0.0026651022, -0.0026409028", \
                            "-0.0045551757, -0.0044854063, -0.0044259319, -0.0043338027, -0.0042077882, -0.0040408718, -0.0038353698, -0.0036090369, -0.0033858801, -0.0031866878, -0.0030231615, -0.0028972174, -0.0028043524, -0.0027379805, -0.0026902339, -0.0026580295", \
                            "-0.0045316225, -0.0044871782, -0.0044471649, -0.0043848460, -0.0042919989, -0.0041586448, -0.0039842869, -0.0037738854, -0.0035479579, -0.0033300995, -0.0031402682, -0.0029872358, -0.0028707235, -0.0027854326, -0.0027246878, -0.0026807112", \
                            "-0.0044529511, -0.0044368311, -0.0044165942, -0.0043789423, -0.0043215232, -0.0042276246, -0.0040929321, -0.0039151874, -0.0037035259, -0.0034811497, -0.0032726047, -0.0030941547, -0.0029521631, -0.0028450408, -0.0027667790, -0.0027118305", \
                            "-0.0043005142, -0.0043134825, -0.0043160431, -0.0043069844, -0.0042835278, -0.0042335442, -0.0041437319, -0.0040087293, -0.0038325671, -0.0036251630, -0.0034110372, -0.0032134563, -0.0030473554, -0.0029169336, -0.0028194338, -0.0027489558", \
                            "-0.0040432015, -0.0040886593, -0.0041163995, -0.0041393119, -0.0041526491, -0.0041455899, -0.0041095838, -0.0040323915, -0.0039068061, -0.0037359577, -0.0035367048, -0.0033347625, -0.0031515973, -0.0029996752, -0.0028815375, -0.0027939545", \
                            "-0.0036367803, -0.0037217230, -0.0037783539, -0.0038360463, -0.0038961700, -0.0039411726, -0.0039652052, -0.0039517530, -0.0038942325, -0.0037810056, -0.0036236029, -0.0034384731, -0.0032523403, -0.0030859336, -0.0029496750, -0.0028448829", \
                            "-0.0030179695, -0.0031491497, -0.0032401900, -0.0033455668, -0.0034551055, -0.0035640483, -0.0036586839, -0.0037244089, -0.0037487045, -0.0037190361, -0.0036291868, -0.0034915034, -0.0033271879, -0.0031624497, -0.0030163425, -0.0028978964", \
                            "-0.0021023053, -0.0022862265, -0.0024195499, -0.0025758733, -0.0027548281, -0.0029407916, -0.0031260587, -0.0032880962, -0.0034160725, -0.0034890401, -0.0035012844, -0.0034440039, -0.0033360002, -0.0031998481, -0.0030620062, -0.0029401257", \
                            "-0.0007709716, -0.0010170045, -0.0011978849, -0.0014180305, -0.0016757687, -0.0019609934, -0.0022559443, -0.0025434241, -0.0028015649, -0.0030121376, -0.0031544184, -0.0032226426, -0.0032155193, -0.0031490667, -0.0030505427, -0.0029464377", \
                            "0.0000960853, -0.0001827215, -0.0003907250, -0.0006470506, -0.0009492267, -0.0012905687, -0.0016521467, -0.0020161142, -0.0023531849, -0.0026484672, -0.0028723449, -0.0030206297, -0.0030792247, -0.0030679453, -0.0030063902, -0.0029239571", \
                            "0.0011286348, 0.0008154716, 0.0005793929, 0.0002865117, -0.0000659418, -0.0004666588, -0.0009044878, -0.0013492811, -0.0017827794, -0.0021683524, -0.0024945491, -0.0027295501, -0.0028789283, -0.0029330264, -0.0029231849, -0.0028741000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_15x16") {
                    index_1 ("0.0100000000, 0.0187073128, 0.0349963551, 0.0654687761, 0.0895447082, 0.1224744870, 0.1675140860, 0.2291168540, 0.3133738410, 0.4286160640, 0.5862382450, 0.8018254780, 1.0966942200, 1.2825916500, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011039221, 0.0016402977, 0.0024372882, 0.0036215218, 0.0053811528, 0.0079957563, 0.0118807476, 0.0176533849, 0.0262308407, 0.0389759249, 0.0579136118, 0.0860527733, 0.1278642370, 0.1899911240, 0.2823043260");
                    values ("0.0150069010, 0.0176805556, 0.0199843229, 0.0233150637, 0.0281170187, 0.0350483487, 0.0450934243, 0.0597512117, 0.0812813446, 0.1130608445, 0.1601123831, 0.2299034878, 0.3335144951, 0.4874039124, 0.7160256944, 1.0556872823", \
                            "0.0188990888, 0.0214077648, 0.0236089038, 0.0268369438, 0.0315598537, 0.0384595855, 0.0485340607, 0.0632717211, 0.0849036601, 0.1167887719, 0.1639308098, 0.2337926453, 0.3374575309, 0.4913795439, 0.7200303131, 1.0597244086", \
                            "0.0258306910, 0.0288985862, 0.0310440326, 0.0341402250, 0.0387293264, 0.0455107750, 0.0555087686, 0.0702349479, 0.0919205905, 0.1238949690, 0.1711443920, 0.2411093299, 0.3448559305, 0.4988425880, 0.7275317013, 1.0672671162", \
                            "0.0352996342, 0.0395901156, 0.0428775233, 0.0471614340, 0.0526529994, 0.0594868485, 0.0693228592, 0.0839182028, 0.1055389329, 0.1375239127, 0.1848411188, 0.2549021948, 0.3587564764, 0.5128432915, 0.7415966298, 1.0813776490", \
                            "0.0415026045, 0.0466254138, 0.0505508064, 0.0556392382, 0.0621408309, 0.0703404418, 0.0805188588, 0.0950144991, 0.1165514257, 0.1484852178, 0.1957996978, 0.2658835034, 0.3697958773, 0.5239215906, 0.7527551830, 1.0925448512", \
                            "0.0489244702, 0.0550676396, 0.0597747407, 0.0658466140, 0.0736032069, 0.0833187285, 0.0953904511, 0.1103794624, 0.1318019672, 0.1636508557, 0.2109093300, 0.2809933793, 0.3849190495, 0.5391023789, 0.7679673597, 1.1078335355", \
                            "0.0578416219, 0.0652011986, 0.0708205546, 0.0781088817, 0.0873820809, 0.0989633004, 0.1132954887, 0.1309185048, 0.1528620933, 0.1845946025, 0.2317514511, 0.3017911165, 0.4057241230, 0.5599223291, 0.7888632071, 1.1287409903", \
                            "0.0686515834, 0.0773994370, 0.0841318222, 0.0928619800, 0.1039496928, 0.1178084053, 0.1349042556, 0.1558080559, 0.1813103543, 0.2134618587, 0.2604871025, 0.3304115629, 0.4342809290, 0.5884859194, 0.8174255802, 1.1573809784", \
                            "0.0819613870, 0.0922631915, 0.1002262030, 0.1105973082, 0.1238832554, 0.1404424527, 0.1608864755, 0.1858221619, 0.2160758598, 0.2527938604, 0.3000146944, 0.3697766865, 0.4735324443, 0.6276814993, 0.8566282312, 1.1965696609", \
                            "0.0985949026, 0.1106083058, 0.1199463530, 0.1322188614, 0.1479583910, 0.1677119667, 0.1921875384, 0.2219920800, 0.2580319740, 0.3015270217, 0.3542354255, 0.4238996443, 0.5274734647, 0.6814751093, 0.9103310359, 1.2502837576", \
                            "0.1196911179, 0.1335684327, 0.1443848903, 0.1587006850, 0.1772675676, 0.2007035248, 0.2298098285, 0.2654338240, 0.3085735120, 0.3603587028, 0.4227286161, 0.4981961906, 0.6015514039, 0.7553339977, 0.9840176769, 1.3238975339", \
                            "0.1467443762, 0.1626096072, 0.1751223696, 0.1916896765, 0.2133199002, 0.2409286428, 0.2754521009, 0.3178595746, 0.3693870784, 0.4312551577, 0.5054714543, 0.5945792974, 0.7031909209, 0.8566957063, 1.0850826187, 1.4247745147", \
                            "0.1817927196, 0.1999153901, 0.2141801105, 0.2333008395, 0.2582327737, 0.2904148859, 0.3309095869, 0.3811804458, 0.4426007624, 0.5165346438, 0.6051847743, 0.7111737470, 0.8382716211, 0.9957421099, 1.2237082676, 1.5630885701", \
                            "0.2031462254, 0.2224464631, 0.2377091382, 0.2581312876, 0.2849515879, 0.3194713093, 0.3632728630, 0.4179196668, 0.4846886909, 0.5655820001, 0.6623493384, 0.7780827264, 0.9164975139, 1.0834787236, 1.3113244441, 1.6504226092", \
                            "0.2276155640, 0.2481008926, 0.2644472005, 0.2862756103, 0.3149258818, 0.3520041410, 0.3993180629, 0.4583956270, 0.5311527245, 0.6192979270, 0.7252551579, 0.8516306116, 1.0025680963, 1.1838482993, 1.4139119009, 1.7527634619");
                }
                rise_transition ("delay_15x16") {
                    index_1 ("0.0100000000, 0.0187073128, 0.0349963551, 0.0654687761, 0.0895447082, 0.1224744870, 0.1675140860, 0.2291168540, 0.3133738410, 0.4286160640, 0.5862382450, 0.8018254780, 1.0966942200, 1.2825916500, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011039221, 0.0016402977, 0.0024372882, 0.0036215218, 0.0053811528, 0.0079957563, 0.0118807476, 0.0176533849, 0.0262308407, 0.0389759249, 0.0579136118, 0.0860527733, 0.1278642370, 0.1899911240, 0.2823043260");
                    values ("0.0086609835, 0.0118362617, 0.0146535936, 0.0188396204, 0.0250555238, 0.0342901635, 0.0480082270, 0.0683890911, 0.0986662132, 0.1436492151, 0.2104909179, 0.3097923651, 0.4573661871, 0.6766239458, 1.0024118135, 1.4864523157", \
                            "0.0087660289, 0.0118354235, 0.0146549804, 0.0188403574, 0.0250587803, 0.0342920124, 0.0480081023, 0.0683857359, 0.0986647614, 0.1436477854, 0.2104855335, 0.3097978535, 0.4573698677, 0.6766235532, 1.0023983344, 1.4865129190", \
                            "0.0119628437, 0.0140960631, 0.0162495798, 0.0197229483, 0.0253037329, 0.0342988516, 0.0480130963, 0.0683856490, 0.0986629236, 0.1436515143, 0.2104916827, 0.3098037941, 0.4573779948, 0.6766411830, 1.0024290318, 1.4865428553", \
                            "0.0174377016, 0.0205280315, 0.0228350338, 0.0254031920, 0.0297158633, 0.0370794392, 0.0491284877, 0.0684265446, 0.0986713505, 0.1436505233, 0.2104873733, 0.3098115353, 0.4573840865, 0.6766588995, 1.0024385929, 1.4865468439", \
                            "0.0209504650, 0.0244196582, 0.0270563698, 0.0306530021, 0.0348407861, 0.0411776682, 0.0520664593, 0.0699759763, 0.0987477256, 0.1436574888, 0.2105198893, 0.3097988817, 0.4574382023, 0.6766581778, 1.0025910293, 1.4865776526", \
                            "0.0254012250, 0.0294393278, 0.0324871586, 0.0365362776, 0.0416911667, 0.0482654863, 0.0576655725, 0.0738551578, 0.1007009332, 0.1437239241, 0.2104966303, 0.3098017045, 0.4573643641, 0.6766335223, 1.0024741015, 1.4865968438", \
                            "0.0308496633, 0.0357360076, 0.0392951514, 0.0439519159, 0.0498924141, 0.0576620567, 0.0672572335, 0.0814009972, 0.1057595354, 0.1459934000, 0.2105142214, 0.3098065469, 0.4574351186, 0.6766301740, 1.0026058383, 1.4865700331", \
                            "0.0374100566, 0.0432108139, 0.0474793635, 0.0531161997, 0.0600109370, 0.0689824477, 0.0801086587, 0.0942936902, 0.1157113198, 0.1524892460, 0.2130529226, 0.3098357323, 0.4573745252, 0.6766442879, 1.0024713697, 1.4866011305", \
                            "0.0452325937, 0.0522811518, 0.0574906612, 0.0642574028, 0.0725873461, 0.0830932832, 0.0960551453, 0.1123218226, 0.1328122404, 0.1655892422, 0.2212023137, 0.3123394987, 0.4574116764, 0.6766380276, 1.0025621053, 1.4865619840", \
                            "0.0546099859, 0.0631017636, 0.0692782475, 0.0774218171, 0.0875463607, 0.1001784474, 0.1153414357, 0.1344750513, 0.1576510095, 0.1882060984, 0.2378429578, 0.3221617898, 0.4595851741, 0.6766502298, 1.0024555368, 1.4865524939", \
                            "0.0661140016, 0.0760527583, 0.0833998039, 0.0932890412, 0.1055835688, 0.1207745111, 0.1392657364, 0.1615868647, 0.1887801062, 0.2224693740, 0.2675902593, 0.3434324028, 0.4710642027, 0.6781602581, 1.0024478872, 1.4865744654", \
                            "0.0804232340, 0.0917397701, 0.1004235436, 0.1121992243, 0.1267950385, 0.1453323701, 0.1675972251, 0.1945274667, 0.2264251693, 0.2659805428, 0.3142755443, 0.3822716334, 0.4979861742, 0.6911187780, 1.0032253168, 1.4865725435", \
                            "0.0987067079, 0.1115920198, 0.1215750448, 0.1350794363, 0.1524878798, 0.1745973979, 0.2017680389, 0.2343219488, 0.2730324604, 0.3190871046, 0.3752349265, 0.4449877418, 0.5479142501, 0.7244794296, 1.0170277657, 1.4866605479", \
                            "0.1097491534, 0.1233858983, 0.1339174232, 0.1482788881, 0.1672048303, 0.1911464661, 0.2209934926, 0.2566696763, 0.2994392245, 0.3495512824, 0.4107327447, 0.4852513718, 0.5850532379, 0.7517742949, 1.0332807890, 1.4901743055", \
                            "0.1223453859, 0.1367111871, 0.1479055551, 0.1635134611, 0.1835388432, 0.2097307100, 0.2420118274, 0.2815662279, 0.3282045801, 0.3839204960, 0.4495715278, 0.5305110987, 0.6309791722, 0.7882700222, 1.0573917512, 1.5001324126");
                }
                cell_fall ("delay_15x16") {
                    index_1 ("0.0100000000, 0.0187073128, 0.0349963551, 0.0654687761, 0.0895447082, 0.1224744870, 0.1675140860, 0.2291168540, 0.3133738410, 0.4286160640, 0.5862382450, 0.8018254780, 1.0966942200, 1.2825916500, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011039221, 0.0016402977, 0.0024372882, 0.0036215218, 0.0053811528, 0.0079957563, 0.0118807476, 0.0176533849, 0.0262308407, 0.0389759249, 0.0579136118, 0.0860527733, 0.1278642370, 0.1899911240, 0.2823043260");
                    values ("0.0092805411, 0.0104668736, 0.0114776495, 0.0129244204, 0.0149935244, 0.0179697363, 0.0222910828, 0.0286225300, 0.0379588583, 0.0517789113, 0.0722751131, 0.1027034879, 0.1478978965, 0.2150402806, 0.3147964410, 0.4630117613", \
                            "0.0115525866, 0.0131753705, 0.0144221077, 0.0160138924, 0.0180899050, 0.0210914127, 0.0254491666, 0.0318181220, 0.0411868462, 0.0550316539, 0.0755466516, 0.1059886435, 0.1511927270, 0.2183404372, 0.3181014849, 0.4663214698", \
                            "0.0140002655, 0.0162734438, 0.0180328778, 0.0203234358, 0.0232484669, 0.0269290079, 0.0314914589, 0.0378772906, 0.0472740918, 0.0611471392, 0.0816858567, 0.1121455181, 0.1573627102, 0.2245193808, 0.3242861682, 0.4725124261", \
                            "0.0163684079, 0.0195588688, 0.0220399567, 0.0252696492, 0.0294061936, 0.0346004132, 0.0410576810, 0.0490113068, 0.0588187311, 0.0726853678, 0.0932317859, 0.1237030105, 0.1689309463, 0.2360963856, 0.3358705832, 0.4841019850", \
                            "0.0172534313, 0.0210493352, 0.0239969655, 0.0278223219, 0.0327340586, 0.0389201537, 0.0466050543, 0.0560314718, 0.0675746498, 0.0818824567, 0.1024076504, 0.1328681769, 0.1780937842, 0.2452593921, 0.3450362654, 0.4932640013", \
                            "0.0176730145, 0.0222125186, 0.0257082622, 0.0302626402, 0.0361155180, 0.0434632134, 0.0525850030, 0.0637934883, 0.0774598406, 0.0941242402, 0.1150314001, 0.1454533593, 0.1906576361, 0.2578116944, 0.3575777979, 0.5058032176", \
                            "0.0173051336, 0.0227059636, 0.0268865458, 0.0323115813, 0.0392925476, 0.0480135928, 0.0588915840, 0.0721811483, 0.0884214191, 0.1081583835, 0.1321205490, 0.1627541731, 0.2078995340, 0.2750177671, 0.3747582788, 0.5229770164", \
                            "0.0157155631, 0.0221695581, 0.0271619977, 0.0336190322, 0.0419224633, 0.0523095046, 0.0652584530, 0.0810839938, 0.1003625805, 0.1237456620, 0.1520750128, 0.1864572965, 0.2315837984, 0.2986227640, 0.3983145336, 0.5464930250", \
                            "0.0122665917, 0.0199412572, 0.0258760506, 0.0335944403, 0.0434647740, 0.0558989578, 0.0712535022, 0.0901557685, 0.1130236839, 0.1408560936, 0.1743848563, 0.2149768599, 0.2641530970, 0.3310314655, 0.4306123009, 0.5787158636", \
                            "0.0060851443, 0.0152429265, 0.0222856985, 0.0314810504, 0.0432400287, 0.0580161690, 0.0763687219, 0.0988066467, 0.1260788105, 0.1590301901, 0.1988682033, 0.2469136436, 0.3049228683, 0.3755844006, 0.4749447724, 0.6228945425", \
                            "-0.0040302640, 0.0067975421, 0.0151660637, 0.0260826599, 0.0400949097, 0.0576509193, 0.0795038160, 0.1061793953, 0.1386872388, 0.1779588908, 0.2252096255, 0.2821645377, 0.3508473627, 0.4335724922, 0.5358619773, 0.6835201200", \
                            "-0.0196828843, -0.0069276942, 0.0029815577, 0.0159440935, 0.0324881003, 0.0533562810, 0.0793762206, 0.1111595384, 0.1499100927, 0.1965234143, 0.2528479136, 0.3203365776, 0.4016117226, 0.4994750789, 0.6175082427, 0.7667881891", \
                            "-0.0431768473, -0.0281993154, -0.0165203324, -0.0013047892, 0.0182575038, 0.0430859568, 0.0738330825, 0.1115895221, 0.1576809635, 0.2134460895, 0.2803709846, 0.3606782763, 0.4569792191, 0.5727997182, 0.7121850250, 0.8805989066", \
                            "-0.0587715192, -0.0425870090, -0.0299617985, -0.0134388926, 0.0078225566, 0.0347592144, 0.0681862901, 0.1094552154, 0.1596232147, 0.2204204900, 0.2934555272, 0.3811066865, 0.4860163259, 0.6121437373, 0.7639107336, 0.9464712413", \
                            "-0.0775521391, -0.0600953759, -0.0464471538, -0.0286058691, -0.0054429787, 0.0237235235, 0.0601685743, 0.1050409011, 0.1597776081, 0.2260060463, 0.3057512915, 0.4013070554, 0.5160675806, 0.6530990581, 0.8180785485, 1.0165542980");
                }
                fall_transition ("delay_15x16") {
                    index_1 ("0.0100000000, 0.0187073128, 0.0349963551, 0.0654687761, 0.0895447082, 0.1224744870, 0.1675140860, 0.2291168540, 0.3133738410, 0.4286160640, 0.5862382450, 0.8018254780, 1.0966942200, 1.2825916500, 1.5000000000");
                    index_2 ("0.0005000000, 0.0011039221, 0.0016402977, 0.0024372882, 0.0036215218, 0.0053811528, 0.0079957563, 0.0118807476, 0.0176533849, 0.0262308407, 0.0389759249, 0.0579136118, 0.0860527733, 0.1278642370, 0.1899911240, 0.2823043260");
                    values ("0.0035665782, 0.0046952515, 0.0058237280, 0.0075055722, 0.0100052009, 0.0137216422, 0.0192438102, 0.0274491022, 0.0396409539, 0.0577599812, 0.0846814112, 0.1246817995, 0.1841157253, 0.2724310164, 0.4036498301, 0.5986287633", \
                            "0.0052277409, 0.0062335212, 0.0070009419, 0.0083106546, 0.0104366254, 0.0138378219, 0.0192449778, 0.0274506083, 0.0396431387, 0.0577585029, 0.0846799959, 0.1246764898, 0.1841167782, 0.2724284089, 0.4036506790, 0.5986354872", \
                            "0.0076255173, 0.0090912349, 0.0102118685, 0.0117341017, 0.0136475442, 0.0162749947, 0.0207431145, 0.0280362296, 0.0396685122, 0.0577632446, 0.0846793559, 0.1246755455, 0.1841168922, 0.2724245675, 0.4036453653, 0.5986244340", \
                            "0.0115572645, 0.0136555434, 0.0151240263, 0.0171512111, 0.0197221901, 0.0230415556, 0.0272946038, 0.0330331966, 0.0428075853, 0.0588850853, 0.0847098077, 0.1246817596, 0.1841072681, 0.2724298507, 0.4036538235, 0.5986393571", \
                            "0.0143071894, 0.0167553926, 0.0185604710, 0.0209483964, 0.0238588577, 0.0277568947, 0.0325666755, 0.0387785763, 0.0473698342, 0.0619653512, 0.0860359643, 0.1246921487, 0.1841116136, 0.2724214667, 0.4036988588, 0.5986127901", \
                            "0.0177225112, 0.0206184612, 0.0227241269, 0.0255930750, 0.0290277283, 0.0335914418, 0.0391504372, 0.0462708154, 0.0551566251, 0.0680395294, 0.0900005236, 0.1261967416, 0.1841269169, 0.2724265244, 0.4036358834, 0.5986268103", \
                            "0.0220214848, 0.0254889180, 0.0280441814, 0.0313440237, 0.0355670285, 0.0407302671, 0.0473599198, 0.0554958910, 0.0657860154, 0.0785129624, 0.0980001997, 0.1311534273, 0.1855994201, 0.2724368835, 0.4036750845, 0.5986123870", \
                            "0.0273880864, 0.0315020893, 0.0345400464, 0.0385014395, 0.0433969929, 0.0496130689, 0.0572308664, 0.0668641798, 0.0787507768, 0.0934123330, 0.1119663324, 0.1415233846, 0.1917061608, 0.2737163876, 0.4036541622, 0.5986135925", \
                            "0.0341883417, 0.0391239856, 0.0427367935, 0.0474664506, 0.0533163652, 0.0606821629, 0.0697604467, 0.0808932515, 0.0947748898, 0.1116781126, 0.1328094017, 0.1599845740, 0.2049817870, 0.2808981701, 0.4045636840, 0.5986480232", \
                            "0.0427969360, 0.0486939126, 0.0528753059, 0.0585662233, 0.0654232040, 0.0742104316, 0.0849192288, 0.0981013514, 0.1141587392, 0.1342158616, 0.1585389423, 0.1889625358, 0.2289235749, 0.2975888491, 0.4126669186, 0.5990715600", \
                            "0.0538116533, 0.0606710177, 0.0658092735, 0.0724493046, 0.0806835637, 0.0911410192, 0.1038804758, 0.1195629287, 0.1385050676, 0.1615308054, 0.1899390574, 0.2249782239, 0.2683218316, 0.3290050069, 0.4336222812, 0.6077177661", \
                            "0.0678584741, 0.0758926811, 0.0819130848, 0.0898693293, 0.0996665100, 0.1120982173, 0.1271297181, 0.1454929378, 0.1679590982, 0.1954606275, 0.2283683869, 0.2692592660, 0.3194002542, 0.3814271071, 0.4738042944, 0.6332570404", \
                            "0.0860576970, 0.0954406887, 0.1026412875, 0.1117570716, 0.1235901383, 0.1381898647, 0.1561496417, 0.1783302057, 0.2048946926, 0.2369104724, 0.2763762123, 0.3235022471, 0.3817203878, 0.4532272324, 0.5429229054, 0.6846170741", \
                            "0.0970932975, 0.1072221146, 0.1148300467, 0.1247716274, 0.1377477463, 0.1536131089, 0.1731313970, 0.1971868448, 0.2263030568, 0.2611680975, 0.3035857349, 0.3549438059, 0.4178985080, 0.4950264384, 0.5902931349, 0.7238325362", \
                            "0.1096460242, 0.1206250366, 0.1288257174, 0.1399077658, 0.1534850733, 0.1711152107, 0.1922826757, 0.2186784587, 0.2500168847, 0.2882516971, 0.3341701041, 0.3900555866, 0.4577714974, 0.5413169329, 0.6441531345, 0.7747946267");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand3_1") {
        area : 5.0048000000;
        cell_leakage_power : 0.0077232377;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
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
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0020563890;
            rise_capacitance : 0.0020563611;
            fall_capacitance : 0.0020564169;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0020079236;
            rise_capacitance : 0.0020215974;
            fall_capacitance : 0.0019942498;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0020025593;
            rise_capacitance : 0.0020173486;
            fall_capacitance : 0.0019877699;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!C) | (!B) | (!A)";
            max_capacitance : 0.1391012170;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
    cell ("sky130_fd_sc_hd__a21oi_1") {
        area : 5.0048000000;
        cell_leakage_power : 0.0075056726;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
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
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0020288025;
            rise_capacitance : 0.0020211345;
            fall_capacitance : 0.0020364705;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0019814026;
            rise_capacitance : 0.0019871154;
            fall_capacitance : 0.0019756899;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0020563351;
            rise_capacitance : 0.0020564563;
            fall_capacitance : 0.0020562139;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A2&!B1) | (!A1&!B1)";
            max_capacitance : 0.0695164171;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
    cell ("sky130_fd_sc_hd__mux2i_1") {
        area : 10.0096000000;
        cell_leakage_power : 0.0159082322;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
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
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A0") {
            direction : "input";
            capacitance : 0.0020562815;
            rise_capacitance : 0.0020563306;
            fall_capacitance : 0.0020562325;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0020562939;
            rise_capacitance : 0.0020563631;
            fall_capacitance : 0.0020562247;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0039462633;
            rise_capacitance : 0.0039501691;
            fall_capacitance : 0.0039423576;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A0&!S) | (!A1&S)";
            max_capacitance : 0.0686440924;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
}
