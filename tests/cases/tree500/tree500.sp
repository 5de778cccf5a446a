500-node RC tree for the speed comparison of icorra wire with ngspice, written by tests/cases/tree500/generate.py
Vstep in 0 1.8
Rdriver in n1 200
Cn1 n1 0 2f
R2 n1 n2 142.67
Cn2 n2 0 1.819f
R3 n2 n3 97.15
Cn3 n3 0 2.153f
R4 n1 n4 121.20
Cn4 n4 0 1.150f
R5 n1 n5 7.63
Cn5 n5 0 1.125f
R6 n4 n6 121.52
Cn6 n6 0 0.337f
R7 n1 n7 52.14
Cn7 n7 0 1.946f
R8 n3 n8 24.40
Cn8 n8 0 0.527f
R9 n4 n9 58.67
Cn9 n9 0 2.780f
R10 n6 n10 58.08
Cn10 n10 0 1.444f
R11 n9 n11 16.61
Cn11 n11 0 0.221f
R12 n8 n12 141.59
Cn12 n12 0 2.220f
R13 n10 n13 135.75
Cn13 n13 0 2.054f
R14 n8 n14 85.10
Cn14 n14 0 0.694f
R15 n10 n15 83.68
Cn15 n15 0 1.467f
R16 n5 n16 81.34
Cn16 n16 0 2.261f
R17 n9 n17 98.76
Cn17 n17 0 2.549f
R18 n2 n18 127.17
Cn18 n18 0 1.529f
R19 n12 n19 43.62
Cn19 n19 0 2.379f
R20 n12 n20 107.22
Cn20 n20 0 0.504f
R21 n12 n21 107.74
Cn21 n21 0 0.925f
R22 n15 n22 149.72
Cn22 n22 0 1.701f
R23 n11 n23 135.68
Cn23 n23 0 2.156f
R24 n2 n24 88.87
Cn24 n24 0 0.954f
R25 n2 n25 9.36
Cn25 n25 0 0.270f
R26 n21 n26 62.12
Cn26 n26 0 0.404f
R27 n16 n27 39.26
Cn27 n27 0 2.160f
R28 n20 n28 61.20
Cn28 n28 0 1.000f
R29 n15 n29 30.38
Cn29 n29 0 1.579f
R30 n1 n30 5.62
Cn30 n30 0 0.607f
R31 n3 n31 95.34
Cn31 n31 0 2.315f
R32 n4 n32 54.06
Cn32 n32 0 1.362f
R33 n10 n33 47.19
Cn33 n33 0 0.233f
R34 n26 n34 74.20
Cn34 n34 0 2.146f
R35 n4 n35 86.45
Cn35 n35 0 0.298f
R36 n35 n36 5.26
Cn36 n36 0 1.133f
R37 n24 n37 56.14
Cn37 n37 0 1.280f
R38 n4 n38 109.01
Cn38 n38 0 2.841f
R39 n32 n39 66.73
Cn39 n39 0 2.496f
R40 n32 n40 86.19
Cn40 n40 0 1.944f
R41 n15 n41 55.53
Cn41 n41 0 0.964f
R42 n7 n42 109.59
Cn42 n42 0 1.210f
R43 n34 n43 109.66
Cn43 n43 0 2.155f
R44 n7 n44 144.20
Cn44 n44 0 2.760f
R45 n18 n45 97.25
Cn45 n45 0 0.702f
R46 n30 n46 140.63
Cn46 n46 0 2.959f
R47 n24 n47 55.56
Cn47 n47 0 0.208f
R48 n23 n48 43.48
Cn48 n48 0 0.491f
R49 n41 n49 77.00
Cn49 n49 0 1.756f
R50 n43 n50 64.34
Cn50 n50 0 1.874f
R51 n49 n51 104.27
Cn51 n51 0 2.727f
R52 n32 n52 72.56
Cn52 n52 0 1.254f
R53 n49 n53 34.44
Cn53 n53 0 0.320f
R54 n40 n54 58.73
Cn54 n54 0 1.139f
R55 n38 n55 55.43
Cn55 n55 0 1.201f
R56 n20 n56 84.44
Cn56 n56 0 2.907f
R57 n42 n57 23.71
Cn57 n57 0 1.874f
R58 n18 n58 85.60
Cn58 n58 0 1.548f
R59 n50 n59 90.03
Cn59 n59 0 2.329f
R60 n46 n60 27.04
Cn60 n60 0 0.459f
R61 n56 n61 117.56
Cn61 n61 0 2.794f
R62 n34 n62 100.43
Cn62 n62 0 0.837f
R63 n54 n63 87.63
Cn63 n63 0 2.278f
R64 n60 n64 15.14
Cn64 n64 0 2.259f
R65 n47 n65 123.42
Cn65 n65 0 2.631f
R66 n31 n66 11.10
Cn66 n66 0 0.296f
R67 n48 n67 39.60
Cn67 n67 0 2.421f
R68 n66 n68 111.24
Cn68 n68 0 2.651f
R69 n34 n69 52.95
Cn69 n69 0 1.623f
R70 n46 n70 140.81
Cn70 n70 0 1.905f
R71 n52 n71 78.90
Cn71 n71 0 1.082f
R72 n43 n72 79.11
Cn72 n72 0 2.342f
R73 n54 n73 101.35
Cn73 n73 0 2.555f
R74 n67 n74 97.18
Cn74 n74 0 1.537f
R75 n36 n75 25.03
Cn75 n75 0 1.214f
R76 n58 n76 69.69
Cn76 n76 0 2.738f
R77 n42 n77 84.71
Cn77 n77 0 2.978f
R78 n47 n78 111.28
Cn78 n78 0 0.961f
R79 n41 n79 116.44
Cn79 n79 0 2.602f
R80 n46 n80 28.90
Cn80 n80 0 2.709f
R81 n74 n81 23.39
Cn81 n81 0 2.991f
R82 n63 n82 142.50
Cn82 n82 0 0.777f
R83 n76 n83 116.00
Cn83 n83 0 2.474f
R84 n67 n84 78.29
Cn84 n84 0 1.553f
R85 n61 n85 135.31
Cn85 n85 0 1.044f
R86 n48 n86 91.05
Cn86 n86 0 2.698f
R87 n66 n87 62.59
Cn87 n87 0 1.974f
R88 n63 n88 89.02
Cn88 n88 0 2.406f
R89 n75 n89 43.68
Cn89 n89 0 1.167f
R90 n75 n90 104.00
Cn90 n90 0 2.297f
R91 n88 n91 74.60
Cn91 n91 0 0.637f
R92 n77 n92 71.07
Cn92 n92 0 1.656f
R93 n63 n93 44.82
Cn93 n93 0 1.469f
R94 n80 n94 57.21
Cn94 n94 0 2.294f
R95 n77 n95 31.20
Cn95 n95 0 2.399f
R96 n72 n96 104.59
Cn96 n96 0 0.495f
R97 n95 n97 56.65
Cn97 n97 0 2.843f
R98 n92 n98 97.49
Cn98 n98 0 2.261f
R99 n86 n99 87.87
Cn99 n99 0 0.670f
R100 n74 n100 42.00
Cn100 n100 0 2.561f
R101 n96 n101 65.83
Cn101 n101 0 1.178f
R102 n64 n102 39.66
Cn102 n102 0 0.860f
R103 n102 n103 99.79
Cn103 n103 0 2.056f
R104 n81 n104 139.04
Cn104 n104 0 2.267f
R105 n98 n105 8.72
Cn105 n105 0 1.724f
R106 n93 n106 5.08
Cn106 n106 0 1.274f
R107 n86 n107 97.98
Cn107 n107 0 1.430f
R108 n100 n108 107.09
Cn108 n108 0 0.780f
R109 n93 n109 115.61
Cn109 n109 0 0.317f
R110 n78 n110 112.97
Cn110 n110 0 1.665f
R111 n76 n111 35.43
Cn111 n111 0 1.624f
R112 n97 n112 54.36
Cn112 n112 0 2.346f
R113 n84 n113 86.20
Cn113 n113 0 0.353f
R114 n112 n114 21.44
Cn114 n114 0 2.432f
R115 n81 n115 79.36
Cn115 n115 0 2.421f
R116 n102 n116 65.51
Cn116 n116 0 1.996f
R117 n88 n117 84.11
Cn117 n117 0 2.580f
R118 n89 n118 82.50
Cn118 n118 0 2.805f
R119 n95 n119 109.73
Cn119 n119 0 0.419f
R120 n81 n120 137.70
Cn120 n120 0 0.661f
R121 n99 n121 43.80
Cn121 n121 0 1.620f
R122 n95 n122 137.27
Cn122 n122 0 1.097f
R123 n98 n123 106.77
Cn123 n123 0 1.874f
R124 n121 n124 106.22
Cn124 n124 0 1.131f
R125 n89 n125 83.95
Cn125 n125 0 2.172f
R126 n97 n126 91.70
Cn126 n126 0 1.908f
R127 n112 n127 114.19
Cn127 n127 0 1.746f
R128 n90 n128 64.06
Cn128 n128 0 1.320f
R129 n111 n129 62.30
Cn129 n129 0 0.731f
R130 n125 n130 113.86
Cn130 n130 0 1.557f
R131 n106 n131 48.86
Cn131 n131 0 2.278f
R132 n118 n132 22.63
Cn132 n132 0 2.236f
R133 n116 n133 126.18
Cn133 n133 0 2.562f
R134 n112 n134 65.33
Cn134 n134 0 0.844f
R135 n130 n135 116.04
Cn135 n135 0 1.054f
R136 n108 n136 91.11
Cn136 n136 0 1.902f
R137 n129 n137 140.97
Cn137 n137 0 2.091f
R138 n129 n138 76.99
Cn138 n138 0 2.085f
R139 n109 n139 112.85
Cn139 n139 0 2.270f
R140 n132 n140 113.32
Cn140 n140 0 2.661f
R141 n125 n141 149.91
Cn141 n141 0 2.909f
R142 n111 n142 131.21
Cn142 n142 0 1.832f
R143 n129 n143 19.55
Cn143 n143 0 2.636f
R144 n127 n144 71.36
Cn144 n144 0 2.966f
R145 n124 n145 94.07
Cn145 n145 0 2.339f
R146 n106 n146 19.47
Cn146 n146 0 2.337f
R147 n134 n147 20.82
Cn147 n147 0 1.165f
R148 n128 n148 5.82
Cn148 n148 0 2.023f
R149 n121 n149 10.34
Cn149 n149 0 1.589f
R150 n135 n150 32.80
Cn150 n150 0 2.777f
R151 n150 n151 24.92
Cn151 n151 0 2.583f
R152 n147 n152 48.19
Cn152 n152 0 2.428f
R153 n116 n153 36.12
Cn153 n153 0 0.447f
R154 n151 n154 39.33
Cn154 n154 0 2.912f
R155 n130 n155 26.44
Cn155 n155 0 0.601f
R156 n120 n156 121.89
Cn156 n156 0 1.090f
R157 n131 n157 62.89
Cn157 n157 0 2.743f
R158 n142 n158 57.87
Cn158 n158 0 0.912f
R159 n148 n159 48.91
Cn159 n159 0 0.445f
R160 n137 n160 123.40
Cn160 n160 0 2.609f
R161 n134 n161 90.31
Cn161 n161 0 0.255f
R162 n148 n162 146.11
Cn162 n162 0 2.889f
R163 n162 n163 76.39
Cn163 n163 0 2.041f
R164 n144 n164 39.29
Cn164 n164 0 1.648f
R165 n162 n165 44.15
Cn165 n165 0 2.313f
R166 n160 n166 51.83
Cn166 n166 0 0.378f
R167 n134 n167 34.58
Cn167 n167 0 1.324f
R168 n143 n168 34.38
Cn168 n168 0 0.601f
R169 n159 n169 39.63
Cn169 n169 0 0.744f
R170 n148 n170 146.99
Cn170 n170 0 0.342f
R171 n168 n171 79.04
Cn171 n171 0 1.740f
R172 n152 n172 137.24
Cn172 n172 0 1.446f
R173 n136 n173 137.06
Cn173 n173 0 1.045f
R174 n166 n174 18.23
Cn174 n174 0 1.480f
R175 n168 n175 80.48
Cn175 n175 0 2.653f
R176 n174 n176 74.01
Cn176 n176 0 1.215f
R177 n173 n177 110.22
Cn177 n177 0 2.332f
R178 n167 n178 22.81
Cn178 n178 0 1.079f
R179 n160 n179 65.23
Cn179 n179 0 2.982f
R180 n145 n180 63.81
Cn180 n180 0 0.431f
R181 n176 n181 58.70
Cn181 n181 0 2.080f
R182 n174 n182 60.90
Cn182 n182 0 2.978f
R183 n149 n183 70.15
Cn183 n183 0 2.496f
R184 n161 n184 95.10
Cn184 n184 0 1.728f
R185 n154 n185 79.28
Cn185 n185 0 0.859f
R186 n165 n186 86.50
Cn186 n186 0 2.325f
R187 n153 n187 66.40
Cn187 n187 0 1.255f
R188 n150 n188 148.05
Cn188 n188 0 1.589f
R189 n186 n189 123.88
Cn189 n189 0 2.294f
R190 n178 n190 55.99
Cn190 n190 0 2.451f
R191 n166 n191 105.62
Cn191 n191 0 2.676f
R192 n176 n192 62.23
Cn192 n192 0 2.271f
R193 n188 n193 38.18
Cn193 n193 0 1.182f
R194 n190 n194 55.22
Cn194 n194 0 1.614f
R195 n171 n195 68.08
Cn195 n195 0 2.859f
R196 n166 n196 50.49
Cn196 n196 0 1.040f
R197 n165 n197 93.51
Cn197 n197 0 2.185f
R198 n165 n198 85.22
Cn198 n198 0 0.824f
R199 n179 n199 93.39
Cn199 n199 0 1.826f
R200 n188 n200 141.45
Cn200 n200 0 1.698f
R201 n199 n201 59.19
Cn201 n201 0 0.933f
R202 n177 n202 27.42
Cn202 n202 0 0.752f
R203 n180 n203 124.29
Cn203 n203 0 1.111f
R204 n167 n204 71.94
Cn204 n204 0 1.411f
R205 n167 n205 60.27
Cn205 n205 0 1.192f
R206 n187 n206 106.55
Cn206 n206 0 1.117f
R207 n198 n207 86.83
Cn207 n207 0 2.997f
R208 n179 n208 69.58
Cn208 n208 0 1.396f
R209 n192 n209 63.31
Cn209 n209 0 2.859f
R210 n171 n210 65.36
Cn210 n210 0 2.600f
R211 n182 n211 16.83
Cn211 n211 0 1.852f
R212 n206 n212 20.90
Cn212 n212 0 2.329f
R213 n202 n213 136.28
Cn213 n213 0 1.263f
R214 n212 n214 75.47
Cn214 n214 0 2.359f
R215 n200 n215 119.49
Cn215 n215 0 1.530f
R216 n186 n216 104.62
Cn216 n216 0 0.545f
R217 n206 n217 88.58
Cn217 n217 0 1.533f
R218 n197 n218 82.79
Cn218 n218 0 1.610f
R219 n216 n219 31.61
Cn219 n219 0 0.759f
R220 n194 n220 96.98
Cn220 n220 0 0.266f
R221 n206 n221 17.77
Cn221 n221 0 2.531f
R222 n198 n222 86.57
Cn222 n222 0 2.943f
R223 n205 n223 45.34
Cn223 n223 0 0.713f
R224 n202 n224 48.77
Cn224 n224 0 0.533f
R225 n194 n225 37.15
Cn225 n225 0 2.696f
R226 n188 n226 98.57
Cn226 n226 0 1.284f
R227 n192 n227 147.22
Cn227 n227 0 2.622f
R228 n218 n228 133.92
Cn228 n228 0 1.977f
R229 n228 n229 102.05
Cn229 n229 0 0.453f
R230 n211 n230 98.34
Cn230 n230 0 2.435f
R231 n218 n231 5.91
Cn231 n231 0 1.332f
R232 n215 n232 89.08
Cn232 n232 0 2.561f
R233 n204 n233 12.24
Cn233 n233 0 0.994f
R234 n233 n234 134.58
Cn234 n234 0 0.501f
R235 n221 n235 48.86
Cn235 n235 0 1.790f
R236 n202 n236 105.84
Cn236 n236 0 0.594f
R237 n200 n237 83.45
Cn237 n237 0 2.637f
R238 n215 n238 142.89
Cn238 n238 0 0.965f
R239 n201 n239 88.83
Cn239 n239 0 1.514f
R240 n205 n240 34.65
Cn240 n240 0 1.593f
R241 n204 n241 37.50
Cn241 n241 0 0.439f
R242 n212 n242 98.34
Cn242 n242 0 2.382f
R243 n241 n243 131.37
Cn243 n243 0 1.696f
R244 n205 n244 54.80
Cn244 n244 0 1.521f
R245 n229 n245 105.40
Cn245 n245 0 1.542f
R246 n245 n246 55.52
Cn246 n246 0 0.637f
R247 n207 n247 129.43
Cn247 n247 0 2.434f
R248 n237 n248 30.58
Cn248 n248 0 0.612f
R249 n228 n249 47.68
Cn249 n249 0 0.871f
R250 n231 n250 116.74
Cn250 n250 0 1.807f
R251 n228 n251 131.15
Cn251 n251 0 0.321f
R252 n234 n252 84.12
Cn252 n252 0 2.032f
R253 n215 n253 36.92
Cn253 n253 0 0.654f
R254 n229 n254 102.56
Cn254 n254 0 0.735f
R255 n236 n255 51.92
Cn255 n255 0 2.731f
R256 n242 n256 117.02
Cn256 n256 0 1.424f
R257 n244 n257 63.95
Cn257 n257 0 2.528f
R258 n236 n258 94.20
Cn258 n258 0 2.933f
R259 n252 n259 41.87
Cn259 n259 0 2.268f
R260 n252 n260 134.46
Cn260 n260 0 0.734f
R261 n233 n261 60.39
Cn261 n261 0 2.934f
R262 n229 n262 41.83
Cn262 n262 0 2.642f
R263 n228 n263 47.47
Cn263 n263 0 0.607f
R264 n233 n264 51.78
Cn264 n264 0 1.954f
R265 n247 n265 115.91
Cn265 n265 0 0.937f
R266 n241 n266 77.58
Cn266 n266 0 2.757f
R267 n238 n267 78.73
Cn267 n267 0 2.461f
R268 n253 n268 126.17
Cn268 n268 0 1.925f
R269 n236 n269 22.13
Cn269 n269 0 1.498f
R270 n244 n270 112.60
Cn270 n270 0 2.158f
R271 n248 n271 57.16
Cn271 n271 0 1.099f
R272 n239 n272 138.78
Cn272 n272 0 0.697f
R273 n270 n273 65.69
Cn273 n273 0 1.949f
R274 n267 n274 103.71
Cn274 n274 0 0.558f
R275 n269 n275 129.78
Cn275 n275 0 1.482f
R276 n272 n276 117.15
Cn276 n276 0 2.968f
R277 n248 n277 135.45
Cn277 n277 0 1.574f
R278 n256 n278 62.75
Cn278 n278 0 0.567f
R279 n268 n279 60.67
Cn279 n279 0 2.347f
R280 n257 n280 78.96
Cn280 n280 0 1.183f
R281 n272 n281 141.93
Cn281 n281 0 1.648f
R282 n278 n282 51.74
Cn282 n282 0 1.566f
R283 n243 n283 7.93
Cn283 n283 0 1.788f
R284 n264 n284 146.41
Cn284 n284 0 2.379f
R285 n259 n285 104.25
Cn285 n285 0 0.827f
R286 n249 n286 87.31
Cn286 n286 0 2.667f
R287 n264 n287 48.38
Cn287 n287 0 0.980f
R288 n285 n288 46.66
Cn288 n288 0 0.426f
R289 n278 n289 101.26
Cn289 n289 0 0.770f
R290 n288 n290 29.53
Cn290 n290 0 1.718f
R291 n285 n291 134.86
Cn291 n291 0 1.493f
R292 n287 n292 139.00
Cn292 n292 0 1.978f
R293 n259 n293 60.62
Cn293 n293 0 1.264f
R294 n254 n294 133.73
Cn294 n294 0 1.789f
R295 n257 n295 100.12
Cn295 n295 0 2.838f
R296 n293 n296 45.42
Cn296 n296 0 1.884f
R297 n266 n297 108.59
Cn297 n297 0 1.877f
R298 n268 n298 108.86
Cn298 n298 0 1.388f
R299 n269 n299 147.22
Cn299 n299 0 1.793f
R300 n265 n300 55.52
Cn300 n300 0 0.966f
R301 n280 n301 95.21
Cn301 n301 0 2.597f
R302 n276 n302 67.38
Cn302 n302 0 0.900f
R303 n300 n303 139.95
Cn303 n303 0 2.859f
R304 n287 n304 81.61
Cn304 n304 0 0.520f
R305 n287 n305 121.84
Cn305 n305 0 1.511f
R306 n301 n306 97.47
Cn306 n306 0 1.583f
R307 n268 n307 139.85
Cn307 n307 0 1.951f
R308 n296 n308 120.57
Cn308 n308 0 1.149f
R309 n294 n309 7.09
Cn309 n309 0 0.915f
R310 n279 n310 122.63
Cn310 n310 0 0.785f
R311 n309 n311 123.92
Cn311 n311 0 1.313f
R312 n301 n312 35.10
Cn312 n312 0 2.135f
R313 n302 n313 139.67
Cn313 n313 0 0.512f
R314 n302 n314 43.99
Cn314 n314 0 2.812f
R315 n283 n315 99.06
Cn315 n315 0 1.281f
R316 n282 n316 141.87
Cn316 n316 0 2.067f
R317 n300 n317 108.42
Cn317 n317 0 2.924f
R318 n286 n318 35.89
Cn318 n318 0 1.130f
R319 n307 n319 13.15
Cn319 n319 0 1.375f
R320 n287 n320 84.65
Cn320 n320 0 1.331f
R321 n287 n321 19.18
Cn321 n321 0 1.936f
R322 n306 n322 93.99
Cn322 n322 0 0.736f
R323 n307 n323 115.11
Cn323 n323 0 1.412f
R324 n296 n324 118.55
Cn324 n324 0 0.873f
R325 n291 n325 32.19
Cn325 n325 0 1.004f
R326 n290 n326 118.43
Cn326 n326 0 1.799f
R327 n289 n327 88.36
Cn327 n327 0 1.916f
R328 n301 n328 14.02
Cn328 n328 0 1.706f
R329 n298 n329 131.50
Cn329 n329 0 1.221f
R330 n307 n330 36.75
Cn330 n330 0 2.358f
R331 n328 n331 50.22
Cn331 n331 0 1.662f
R332 n292 n332 116.14
Cn332 n332 0 1.072f
R333 n325 n333 93.28
Cn333 n333 0 1.534f
R334 n298 n334 80.70
Cn334 n334 0 0.720f
R335 n329 n335 83.85
Cn335 n335 0 2.755f
R336 n334 n336 92.33
Cn336 n336 0 2.201f
R337 n333 n337 117.58
Cn337 n337 0 0.399f
R338 n335 n338 123.52
Cn338 n338 0 0.620f
R339 n338 n339 95.06
Cn339 n339 0 1.545f
R340 n309 n340 93.67
Cn340 n340 0 1.574f
R341 n302 n341 110.46
Cn341 n341 0 2.225f
R342 n319 n342 52.91
Cn342 n342 0 1.071f
R343 n319 n343 64.43
Cn343 n343 0 1.392f
R344 n330 n344 16.49
Cn344 n344 0 1.272f
R345 n344 n345 110.11
Cn345 n345 0 1.173f
R346 n315 n346 88.60
Cn346 n346 0 2.022f
R347 n309 n347 124.68
Cn347 n347 0 1.601f
R348 n329 n348 102.85
Cn348 n348 0 2.290f
R349 n334 n349 96.34
Cn349 n349 0 0.692f
R350 n346 n350 45.78
Cn350 n350 0 1.090f
R351 n330 n351 58.46
Cn351 n351 0 0.626f
R352 n331 n352 106.14
Cn352 n352 0 1.028f
R353 n338 n353 70.42
Cn353 n353 0 1.237f
R354 n336 n354 20.25
Cn354 n354 0 1.755f
R355 n338 n355 94.17
Cn355 n355 0 2.047f
R356 n346 n356 44.16
Cn356 n356 0 1.178f
R357 n353 n357 129.19
Cn357 n357 0 2.185f
R358 n325 n358 54.95
Cn358 n358 0 1.644f
R359 n319 n359 116.91
Cn359 n359 0 2.772f
R360 n354 n360 149.25
Cn360 n360 0 2.208f
R361 n322 n361 149.79
Cn361 n361 0 1.614f
R362 n334 n362 49.33
Cn362 n362 0 2.837f
R363 n350 n363 69.93
Cn363 n363 0 0.504f
R364 n351 n364 20.02
Cn364 n364 0 0.647f
R365 n338 n365 87.21
Cn365 n365 0 0.423f
R366 n356 n366 59.19
Cn366 n366 0 2.560f
R367 n336 n367 32.19
Cn367 n367 0 2.060f
R368 n362 n368 49.39
Cn368 n368 0 1.176f
R369 n367 n369 44.59
Cn369 n369 0 1.710f
R370 n359 n370 103.41
Cn370 n370 0 0.814f
R371 n364 n371 95.39
Cn371 n371 0 2.998f
R372 n371 n372 53.99
Cn372 n372 0 1.617f
R373 n370 n373 76.58
Cn373 n373 0 2.276f
R374 n335 n374 146.90
Cn374 n374 0 2.331f
R375 n374 n375 129.43
Cn375 n375 0 2.100f
R376 n360 n376 119.35
Cn376 n376 0 2.019f
R377 n374 n377 121.50
Cn377 n377 0 1.782f
R378 n376 n378 91.79
Cn378 n378 0 2.549f
R379 n366 n379 141.61
Cn379 n379 0 1.878f
R380 n341 n380 120.53
Cn380 n380 0 0.223f
R381 n354 n381 149.67
Cn381 n381 0 1.734f
R382 n348 n382 133.78
Cn382 n382 0 0.223f
R383 n352 n383 59.08
Cn383 n383 0 0.834f
R384 n360 n384 5.71
Cn384 n384 0 1.714f
R385 n346 n385 82.68
Cn385 n385 0 0.445f
R386 n377 n386 146.93
Cn386 n386 0 0.403f
R387 n354 n387 21.72
Cn387 n387 0 1.683f
R388 n358 n388 39.10
Cn388 n388 0 0.461f
R389 n352 n389 138.10
Cn389 n389 0 2.062f
R390 n369 n390 135.44
Cn390 n390 0 0.368f
R391 n363 n391 110.73
Cn391 n391 0 2.670f
R392 n356 n392 147.36
Cn392 n392 0 1.266f
R393 n364 n393 36.92
Cn393 n393 0 2.311f
R394 n360 n394 103.03
Cn394 n394 0 1.573f
R395 n362 n395 88.32
Cn395 n395 0 1.006f
R396 n377 n396 5.27
Cn396 n396 0 1.475f
R397 n367 n397 7.63
Cn397 n397 0 2.753f
R398 n384 n398 119.33
Cn398 n398 0 2.256f
R399 n396 n399 44.41
Cn399 n399 0 2.408f
R400 n361 n400 68.12
Cn400 n400 0 2.410f
R401 n396 n401 65.13
Cn401 n401 0 2.389f
R402 n389 n402 77.14
Cn402 n402 0 0.427f
R403 n372 n403 10.26
Cn403 n403 0 0.295f
R404 n400 n404 108.11
Cn404 n404 0 1.646f
R405 n394 n405 108.12
Cn405 n405 0 1.338f
R406 n369 n406 108.48
Cn406 n406 0 1.323f
R407 n372 n407 43.65
Cn407 n407 0 2.070f
R408 n402 n408 139.77
Cn408 n408 0 2.630f
R409 n384 n409 96.51
Cn409 n409 0 0.808f
R410 n388 n410 123.32
Cn410 n410 0 2.354f
R411 n390 n411 27.99
Cn411 n411 0 0.492f
R412 n405 n412 43.13
Cn412 n412 0 0.294f
R413 n376 n413 125.06
Cn413 n413 0 1.587f
R414 n408 n414 82.90
Cn414 n414 0 0.676f
R415 n377 n415 146.19
Cn415 n415 0 0.708f
R416 n394 n416 138.53
Cn416 n416 0 0.597f
R417 n385 n417 139.44
Cn417 n417 0 1.677f
R418 n390 n418 84.85
Cn418 n418 0 0.889f
R419 n388 n419 72.52
Cn419 n419 0 1.413f
R420 n397 n420 92.90
Cn420 n420 0 0.955f
R421 n399 n421 79.50
Cn421 n421 0 0.270f
R422 n410 n422 68.98
Cn422 n422 0 2.469f
R423 n399 n423 139.03
Cn423 n423 0 1.573f
R424 n389 n424 136.29
Cn424 n424 0 1.128f
R425 n395 n425 143.82
Cn425 n425 0 1.706f
R426 n394 n426 129.79
Cn426 n426 0 0.540f
R427 n396 n427 93.31
Cn427 n427 0 1.803f
R428 n394 n428 69.80
Cn428 n428 0 2.302f
R429 n400 n429 46.69
Cn429 n429 0 0.623f
R430 n418 n430 92.68
Cn430 n430 0 1.939f
R431 n415 n431 19.94
Cn431 n431 0 1.093f
R432 n417 n432 39.87
Cn432 n432 0 1.065f
R433 n401 n433 108.74
Cn433 n433 0 2.698f
R434 n428 n434 141.33
Cn434 n434 0 1.777f
R435 n426 n435 113.18
Cn435 n435 0 2.256f
R436 n401 n436 139.79
Cn436 n436 0 2.361f
R437 n414 n437 133.82
Cn437 n437 0 0.840f
R438 n414 n438 15.02
Cn438 n438 0 2.396f
R439 n434 n439 75.75
Cn439 n439 0 0.476f
R440 n412 n440 20.33
Cn440 n440 0 0.335f
R441 n413 n441 148.73
Cn441 n441 0 0.247f
R442 n429 n442 18.82
Cn442 n442 0 1.283f
R443 n432 n443 31.18
Cn443 n443 0 2.572f
R444 n433 n444 69.60
Cn444 n444 0 2.209f
R445 n410 n445 59.57
Cn445 n445 0 2.607f
R446 n430 n446 137.85
Cn446 n446 0 2.971f
R447 n410 n447 63.80
Cn447 n447 0 2.866f
R448 n411 n448 92.66
Cn448 n448 0 1.307f
R449 n412 n449 77.05
Cn449 n449 0 2.321f
R450 n429 n450 117.88
Cn450 n450 0 0.245f
R451 n439 n451 110.74
Cn451 n451 0 0.565f
R452 n445 n452 52.96
Cn452 n452 0 2.300f
R453 n413 n453 86.16
Cn453 n453 0 1.775f
R454 n443 n454 64.47
Cn454 n454 0 1.713f
R455 n423 n455 91.81
Cn455 n455 0 2.282f
R456 n437 n456 109.23
Cn456 n456 0 0.503f
R457 n453 n457 43.68
Cn457 n457 0 0.847f
R458 n446 n458 53.59
Cn458 n458 0 2.716f
R459 n436 n459 40.02
Cn459 n459 0 0.912f
R460 n431 n460 47.69
Cn460 n460 0 2.507f
R461 n428 n461 109.18
Cn461 n461 0 2.989f
R462 n458 n462 78.97
Cn462 n462 0 2.829f
R463 n453 n463 148.59
Cn463 n463 0 1.627f
R464 n438 n464 119.03
Cn464 n464 0 1.771f
R465 n433 n465 20.08
Cn465 n465 0 0.830f
R466 n437 n466 21.16
Cn466 n466 0 0.911f
R467 n440 n467 17.63
Cn467 n467 0 2.457f
R468 n462 n468 98.94
Cn468 n468 0 1.697f
R469 n463 n469 130.18
Cn469 n469 0 0.664f
R470 n444 n470 121.23
Cn470 n470 0 0.761f
R471 n433 n471 90.99
Cn471 n471 0 0.930f
R472 n453 n472 114.05
Cn472 n472 0 2.468f
R473 n435 n473 61.69
Cn473 n473 0 1.663f
R474 n447 n474 103.86
Cn474 n474 0 2.854f
R475 n470 n475 14.19
Cn475 n475 0 1.508f
R476 n449 n476 141.20
Cn476 n476 0 2.744f
R477 n462 n477 125.10
Cn477 n477 0 0.333f
R478 n468 n478 40.11
Cn478 n478 0 1.603f
R479 n477 n479 65.30
Cn479 n479 0 1.765f
R480 n446 n480 81.49
Cn480 n480 0 2.220f
R481 n457 n481 127.98
Cn481 n481 0 1.321f
R482 n459 n482 61.51
Cn482 n482 0 1.836f
R483 n452 n483 46.51
Cn483 n483 0 0.217f
R484 n475 n484 85.32
Cn484 n484 0 1.820f
R485 n471 n485 106.12
Cn485 n485 0 0.470f
R486 n477 n486 103.45
Cn486 n486 0 2.970f
R487 n448 n487 28.67
Cn487 n487 0 0.765f
R488 n450 n488 96.76
Cn488 n488 0 1.883f
R489 n483 n489 133.50
Cn489 n489 0 2.102f
R490 n489 n490 79.45
Cn490 n490 0 0.977f
R491 n463 n491 17.90
Cn491 n491 0 2.942f
R492 n455 n492 41.52
Cn492 n492 0 0.488f
R493 n468 n493 41.39
Cn493 n493 0 1.987f
R494 n463 n494 87.00
Cn494 n494 0 1.458f
R495 n464 n495 11.37
Cn495 n495 0 1.282f
R496 n481 n496 41.93
Cn496 n496 0 1.287f
R497 n492 n497 56.21
Cn497 n497 0 2.441f
R498 n471 n498 122.08
Cn498 n498 0 0.908f
R499 n481 n499 56.55
Cn499 n499 0 0.792f
R500 n469 n500 25.86
Cn500 n500 0 2.991f
.end
