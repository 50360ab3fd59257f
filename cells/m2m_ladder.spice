.subckt m2m_unit d g s b
* 2 lsb at 3.3 ua per square, saturated from 0.35 v to the bus
XM d g s b sky130_fd_pr__nfet_01v8 w=0.94 l=20 nf=1 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
.ends

.subckt pool_unit d g s b
* two fingers of the unit width at 9.05 um long, so the pool draws 1/129 and the trim step is 1/16 lsb
* four fingers at 20 um would double the trim drains' capacitance on the buses
XM d g s b sky130_fd_pr__nfet_01v8 w=1.88 l=9.05 nf=2 ad=0.5452 as=0.5452 pd=4.92 ps=4.92
.ends

.subckt m2m_ladder bottom busp busn vg gp0 gn0 gp1 gn1 gp2 gn2 gp3 gn3 gp4 gn4 gp5 gn5 gp6
+ gn6 gp7 gn7 gp8 gn8 gp9 gn9 tp9_0 tn9_0 tp9_1 tn9_1 tp9_2 tn9_2 tp9_3 tn9_3 tp9_4 tn9_4
+ tp9_5 tn9_5 tp9_6 tn9_6 tp8_0 tn8_0 tp8_1 tn8_1 tp8_2 tn8_2 tp8_3 tn8_3 tp8_4 tn8_4
+ tp8_5 tn8_5 tp7_0 tn7_0 tp7_1 tn7_1 tp7_2 tn7_2 tp7_3 tn7_3 tp7_4 tn7_4 tp6_0 tn6_0
+ tp6_1 tn6_1 tp6_2 tn6_2 tp6_3 tn6_3 vss

* bit groups, every source on bottom
* separate units, not one device of many fingers, which carries 4.6 % more than as many
* units at the slow corner in this model
* series stacks under-deliver by about 6 % in this model, so no bit is divided by a ladder
Xunit9_0 top9 vg bottom vss m2m_unit
Xunit9_1 top9 vg bottom vss m2m_unit
Xunit9_2 top9 vg bottom vss m2m_unit
Xunit9_3 top9 vg bottom vss m2m_unit
Xunit9_4 top9 vg bottom vss m2m_unit
Xunit9_5 top9 vg bottom vss m2m_unit
Xunit9_6 top9 vg bottom vss m2m_unit
Xunit9_7 top9 vg bottom vss m2m_unit
Xunit9_8 top9 vg bottom vss m2m_unit
Xunit9_9 top9 vg bottom vss m2m_unit
Xunit9_10 top9 vg bottom vss m2m_unit
Xunit9_11 top9 vg bottom vss m2m_unit
Xunit9_12 top9 vg bottom vss m2m_unit
Xunit9_13 top9 vg bottom vss m2m_unit
Xunit9_14 top9 vg bottom vss m2m_unit
Xunit9_15 top9 vg bottom vss m2m_unit
Xunit9_16 top9 vg bottom vss m2m_unit
Xunit9_17 top9 vg bottom vss m2m_unit
Xunit9_18 top9 vg bottom vss m2m_unit
Xunit9_19 top9 vg bottom vss m2m_unit
Xunit9_20 top9 vg bottom vss m2m_unit
Xunit9_21 top9 vg bottom vss m2m_unit
Xunit9_22 top9 vg bottom vss m2m_unit
Xunit9_23 top9 vg bottom vss m2m_unit
Xunit9_24 top9 vg bottom vss m2m_unit
Xunit9_25 top9 vg bottom vss m2m_unit
Xunit9_26 top9 vg bottom vss m2m_unit
Xunit9_27 top9 vg bottom vss m2m_unit
Xunit9_28 top9 vg bottom vss m2m_unit
Xunit9_29 top9 vg bottom vss m2m_unit
Xunit9_30 top9 vg bottom vss m2m_unit
Xunit9_31 top9 vg bottom vss m2m_unit
Xunit9_32 top9 vg bottom vss m2m_unit
Xunit9_33 top9 vg bottom vss m2m_unit
Xunit9_34 top9 vg bottom vss m2m_unit
Xunit9_35 top9 vg bottom vss m2m_unit
Xunit9_36 top9 vg bottom vss m2m_unit
Xunit9_37 top9 vg bottom vss m2m_unit
Xunit9_38 top9 vg bottom vss m2m_unit
Xunit9_39 top9 vg bottom vss m2m_unit
Xunit9_40 top9 vg bottom vss m2m_unit
Xunit9_41 top9 vg bottom vss m2m_unit
Xunit9_42 top9 vg bottom vss m2m_unit
Xunit9_43 top9 vg bottom vss m2m_unit
Xunit9_44 top9 vg bottom vss m2m_unit
Xunit9_45 top9 vg bottom vss m2m_unit
Xunit9_46 top9 vg bottom vss m2m_unit
Xunit9_47 top9 vg bottom vss m2m_unit
Xunit9_48 top9 vg bottom vss m2m_unit
Xunit9_49 top9 vg bottom vss m2m_unit
Xunit9_50 top9 vg bottom vss m2m_unit
Xunit9_51 top9 vg bottom vss m2m_unit
Xunit9_52 top9 vg bottom vss m2m_unit
Xunit9_53 top9 vg bottom vss m2m_unit
Xunit9_54 top9 vg bottom vss m2m_unit
Xunit9_55 top9 vg bottom vss m2m_unit
Xunit9_56 top9 vg bottom vss m2m_unit
Xunit9_57 top9 vg bottom vss m2m_unit
Xunit9_58 top9 vg bottom vss m2m_unit
Xunit9_59 top9 vg bottom vss m2m_unit
Xunit9_60 top9 vg bottom vss m2m_unit
Xunit9_61 top9 vg bottom vss m2m_unit
Xunit9_62 top9 vg bottom vss m2m_unit
Xunit9_63 top9 vg bottom vss m2m_unit
Xunit9_64 top9 vg bottom vss m2m_unit
Xunit9_65 top9 vg bottom vss m2m_unit
Xunit9_66 top9 vg bottom vss m2m_unit
Xunit9_67 top9 vg bottom vss m2m_unit
Xunit9_68 top9 vg bottom vss m2m_unit
Xunit9_69 top9 vg bottom vss m2m_unit
Xunit9_70 top9 vg bottom vss m2m_unit
Xunit9_71 top9 vg bottom vss m2m_unit
Xunit9_72 top9 vg bottom vss m2m_unit
Xunit9_73 top9 vg bottom vss m2m_unit
Xunit9_74 top9 vg bottom vss m2m_unit
Xunit9_75 top9 vg bottom vss m2m_unit
Xunit9_76 top9 vg bottom vss m2m_unit
Xunit9_77 top9 vg bottom vss m2m_unit
Xunit9_78 top9 vg bottom vss m2m_unit
Xunit9_79 top9 vg bottom vss m2m_unit
Xunit9_80 top9 vg bottom vss m2m_unit
Xunit9_81 top9 vg bottom vss m2m_unit
Xunit9_82 top9 vg bottom vss m2m_unit
Xunit9_83 top9 vg bottom vss m2m_unit
Xunit9_84 top9 vg bottom vss m2m_unit
Xunit9_85 top9 vg bottom vss m2m_unit
Xunit9_86 top9 vg bottom vss m2m_unit
Xunit9_87 top9 vg bottom vss m2m_unit
Xunit9_88 top9 vg bottom vss m2m_unit
Xunit9_89 top9 vg bottom vss m2m_unit
Xunit9_90 top9 vg bottom vss m2m_unit
Xunit9_91 top9 vg bottom vss m2m_unit
Xunit9_92 top9 vg bottom vss m2m_unit
Xunit9_93 top9 vg bottom vss m2m_unit
Xunit9_94 top9 vg bottom vss m2m_unit
Xunit9_95 top9 vg bottom vss m2m_unit
Xunit9_96 top9 vg bottom vss m2m_unit
Xunit9_97 top9 vg bottom vss m2m_unit
Xunit9_98 top9 vg bottom vss m2m_unit
Xunit9_99 top9 vg bottom vss m2m_unit
Xunit9_100 top9 vg bottom vss m2m_unit
Xunit9_101 top9 vg bottom vss m2m_unit
Xunit9_102 top9 vg bottom vss m2m_unit
Xunit9_103 top9 vg bottom vss m2m_unit
Xunit9_104 top9 vg bottom vss m2m_unit
Xunit9_105 top9 vg bottom vss m2m_unit
Xunit9_106 top9 vg bottom vss m2m_unit
Xunit9_107 top9 vg bottom vss m2m_unit
Xunit9_108 top9 vg bottom vss m2m_unit
Xunit9_109 top9 vg bottom vss m2m_unit
Xunit9_110 top9 vg bottom vss m2m_unit
Xunit9_111 top9 vg bottom vss m2m_unit
Xunit9_112 top9 vg bottom vss m2m_unit
Xunit9_113 top9 vg bottom vss m2m_unit
Xunit9_114 top9 vg bottom vss m2m_unit
Xunit9_115 top9 vg bottom vss m2m_unit
Xunit9_116 top9 vg bottom vss m2m_unit
Xunit9_117 top9 vg bottom vss m2m_unit
Xunit9_118 top9 vg bottom vss m2m_unit
Xunit9_119 top9 vg bottom vss m2m_unit
Xunit9_120 top9 vg bottom vss m2m_unit
Xunit9_121 top9 vg bottom vss m2m_unit
Xunit9_122 top9 vg bottom vss m2m_unit
Xunit9_123 top9 vg bottom vss m2m_unit
Xunit9_124 top9 vg bottom vss m2m_unit
Xunit9_125 top9 vg bottom vss m2m_unit
Xunit9_126 top9 vg bottom vss m2m_unit
Xunit9_127 top9 vg bottom vss m2m_unit
Xunit9_128 top9 vg bottom vss m2m_unit
Xunit9_129 top9 vg bottom vss m2m_unit
Xunit9_130 top9 vg bottom vss m2m_unit
Xunit9_131 top9 vg bottom vss m2m_unit
Xunit9_132 top9 vg bottom vss m2m_unit
Xunit9_133 top9 vg bottom vss m2m_unit
Xunit9_134 top9 vg bottom vss m2m_unit
Xunit9_135 top9 vg bottom vss m2m_unit
Xunit9_136 top9 vg bottom vss m2m_unit
Xunit9_137 top9 vg bottom vss m2m_unit
Xunit9_138 top9 vg bottom vss m2m_unit
Xunit9_139 top9 vg bottom vss m2m_unit
Xunit9_140 top9 vg bottom vss m2m_unit
Xunit9_141 top9 vg bottom vss m2m_unit
Xunit9_142 top9 vg bottom vss m2m_unit
Xunit9_143 top9 vg bottom vss m2m_unit
Xunit9_144 top9 vg bottom vss m2m_unit
Xunit9_145 top9 vg bottom vss m2m_unit
Xunit9_146 top9 vg bottom vss m2m_unit
Xunit9_147 top9 vg bottom vss m2m_unit
Xunit9_148 top9 vg bottom vss m2m_unit
Xunit9_149 top9 vg bottom vss m2m_unit
Xunit9_150 top9 vg bottom vss m2m_unit
Xunit9_151 top9 vg bottom vss m2m_unit
Xunit9_152 top9 vg bottom vss m2m_unit
Xunit9_153 top9 vg bottom vss m2m_unit
Xunit9_154 top9 vg bottom vss m2m_unit
Xunit9_155 top9 vg bottom vss m2m_unit
Xunit9_156 top9 vg bottom vss m2m_unit
Xunit9_157 top9 vg bottom vss m2m_unit
Xunit9_158 top9 vg bottom vss m2m_unit
Xunit9_159 top9 vg bottom vss m2m_unit
Xunit9_160 top9 vg bottom vss m2m_unit
Xunit9_161 top9 vg bottom vss m2m_unit
Xunit9_162 top9 vg bottom vss m2m_unit
Xunit9_163 top9 vg bottom vss m2m_unit
Xunit9_164 top9 vg bottom vss m2m_unit
Xunit9_165 top9 vg bottom vss m2m_unit
Xunit9_166 top9 vg bottom vss m2m_unit
Xunit9_167 top9 vg bottom vss m2m_unit
Xunit9_168 top9 vg bottom vss m2m_unit
Xunit9_169 top9 vg bottom vss m2m_unit
Xunit9_170 top9 vg bottom vss m2m_unit
Xunit9_171 top9 vg bottom vss m2m_unit
Xunit9_172 top9 vg bottom vss m2m_unit
Xunit9_173 top9 vg bottom vss m2m_unit
Xunit9_174 top9 vg bottom vss m2m_unit
Xunit9_175 top9 vg bottom vss m2m_unit
Xunit9_176 top9 vg bottom vss m2m_unit
Xunit9_177 top9 vg bottom vss m2m_unit
Xunit9_178 top9 vg bottom vss m2m_unit
Xunit9_179 top9 vg bottom vss m2m_unit
Xunit9_180 top9 vg bottom vss m2m_unit
Xunit9_181 top9 vg bottom vss m2m_unit
Xunit9_182 top9 vg bottom vss m2m_unit
Xunit9_183 top9 vg bottom vss m2m_unit
Xunit9_184 top9 vg bottom vss m2m_unit
Xunit9_185 top9 vg bottom vss m2m_unit
Xunit9_186 top9 vg bottom vss m2m_unit
Xunit9_187 top9 vg bottom vss m2m_unit
Xunit9_188 top9 vg bottom vss m2m_unit
Xunit9_189 top9 vg bottom vss m2m_unit
Xunit9_190 top9 vg bottom vss m2m_unit
Xunit9_191 top9 vg bottom vss m2m_unit
Xunit9_192 top9 vg bottom vss m2m_unit
Xunit9_193 top9 vg bottom vss m2m_unit
Xunit9_194 top9 vg bottom vss m2m_unit
Xunit9_195 top9 vg bottom vss m2m_unit
Xunit9_196 top9 vg bottom vss m2m_unit
Xunit9_197 top9 vg bottom vss m2m_unit
Xunit9_198 top9 vg bottom vss m2m_unit
Xunit9_199 top9 vg bottom vss m2m_unit
Xunit9_200 top9 vg bottom vss m2m_unit
Xunit9_201 top9 vg bottom vss m2m_unit
Xunit9_202 top9 vg bottom vss m2m_unit
Xunit9_203 top9 vg bottom vss m2m_unit
Xunit9_204 top9 vg bottom vss m2m_unit
Xunit9_205 top9 vg bottom vss m2m_unit
Xunit9_206 top9 vg bottom vss m2m_unit
Xunit9_207 top9 vg bottom vss m2m_unit
Xunit9_208 top9 vg bottom vss m2m_unit
Xunit9_209 top9 vg bottom vss m2m_unit
Xunit9_210 top9 vg bottom vss m2m_unit
Xunit9_211 top9 vg bottom vss m2m_unit
Xunit9_212 top9 vg bottom vss m2m_unit
Xunit9_213 top9 vg bottom vss m2m_unit
Xunit9_214 top9 vg bottom vss m2m_unit
Xunit9_215 top9 vg bottom vss m2m_unit
Xunit9_216 top9 vg bottom vss m2m_unit
Xunit9_217 top9 vg bottom vss m2m_unit
Xunit9_218 top9 vg bottom vss m2m_unit
Xunit9_219 top9 vg bottom vss m2m_unit
Xunit9_220 top9 vg bottom vss m2m_unit
Xunit9_221 top9 vg bottom vss m2m_unit
Xunit9_222 top9 vg bottom vss m2m_unit
Xunit9_223 top9 vg bottom vss m2m_unit
Xunit9_224 top9 vg bottom vss m2m_unit
Xunit9_225 top9 vg bottom vss m2m_unit
Xunit9_226 top9 vg bottom vss m2m_unit
Xunit9_227 top9 vg bottom vss m2m_unit
Xunit9_228 top9 vg bottom vss m2m_unit
Xunit9_229 top9 vg bottom vss m2m_unit
Xunit9_230 top9 vg bottom vss m2m_unit
Xunit9_231 top9 vg bottom vss m2m_unit
Xunit9_232 top9 vg bottom vss m2m_unit
Xunit9_233 top9 vg bottom vss m2m_unit
Xunit9_234 top9 vg bottom vss m2m_unit
Xunit9_235 top9 vg bottom vss m2m_unit
Xunit9_236 top9 vg bottom vss m2m_unit
Xunit9_237 top9 vg bottom vss m2m_unit
Xunit9_238 top9 vg bottom vss m2m_unit
Xunit9_239 top9 vg bottom vss m2m_unit
Xunit9_240 top9 vg bottom vss m2m_unit
Xunit9_241 top9 vg bottom vss m2m_unit
Xunit9_242 top9 vg bottom vss m2m_unit
Xunit9_243 top9 vg bottom vss m2m_unit
Xunit9_244 top9 vg bottom vss m2m_unit
Xunit9_245 top9 vg bottom vss m2m_unit
Xunit9_246 top9 vg bottom vss m2m_unit
Xunit9_247 top9 vg bottom vss m2m_unit
Xunit9_248 top9 vg bottom vss m2m_unit
Xunit9_249 top9 vg bottom vss m2m_unit
Xunit9_250 top9 vg bottom vss m2m_unit
Xunit9_251 top9 vg bottom vss m2m_unit
Xunit9_252 top9 vg bottom vss m2m_unit
Xunit9_253 top9 vg bottom vss m2m_unit
Xunit9_254 top9 vg bottom vss m2m_unit
Xunit9_255 top9 vg bottom vss m2m_unit
Xunit8_0 top8 vg bottom vss m2m_unit
Xunit8_1 top8 vg bottom vss m2m_unit
Xunit8_2 top8 vg bottom vss m2m_unit
Xunit8_3 top8 vg bottom vss m2m_unit
Xunit8_4 top8 vg bottom vss m2m_unit
Xunit8_5 top8 vg bottom vss m2m_unit
Xunit8_6 top8 vg bottom vss m2m_unit
Xunit8_7 top8 vg bottom vss m2m_unit
Xunit8_8 top8 vg bottom vss m2m_unit
Xunit8_9 top8 vg bottom vss m2m_unit
Xunit8_10 top8 vg bottom vss m2m_unit
Xunit8_11 top8 vg bottom vss m2m_unit
Xunit8_12 top8 vg bottom vss m2m_unit
Xunit8_13 top8 vg bottom vss m2m_unit
Xunit8_14 top8 vg bottom vss m2m_unit
Xunit8_15 top8 vg bottom vss m2m_unit
Xunit8_16 top8 vg bottom vss m2m_unit
Xunit8_17 top8 vg bottom vss m2m_unit
Xunit8_18 top8 vg bottom vss m2m_unit
Xunit8_19 top8 vg bottom vss m2m_unit
Xunit8_20 top8 vg bottom vss m2m_unit
Xunit8_21 top8 vg bottom vss m2m_unit
Xunit8_22 top8 vg bottom vss m2m_unit
Xunit8_23 top8 vg bottom vss m2m_unit
Xunit8_24 top8 vg bottom vss m2m_unit
Xunit8_25 top8 vg bottom vss m2m_unit
Xunit8_26 top8 vg bottom vss m2m_unit
Xunit8_27 top8 vg bottom vss m2m_unit
Xunit8_28 top8 vg bottom vss m2m_unit
Xunit8_29 top8 vg bottom vss m2m_unit
Xunit8_30 top8 vg bottom vss m2m_unit
Xunit8_31 top8 vg bottom vss m2m_unit
Xunit8_32 top8 vg bottom vss m2m_unit
Xunit8_33 top8 vg bottom vss m2m_unit
Xunit8_34 top8 vg bottom vss m2m_unit
Xunit8_35 top8 vg bottom vss m2m_unit
Xunit8_36 top8 vg bottom vss m2m_unit
Xunit8_37 top8 vg bottom vss m2m_unit
Xunit8_38 top8 vg bottom vss m2m_unit
Xunit8_39 top8 vg bottom vss m2m_unit
Xunit8_40 top8 vg bottom vss m2m_unit
Xunit8_41 top8 vg bottom vss m2m_unit
Xunit8_42 top8 vg bottom vss m2m_unit
Xunit8_43 top8 vg bottom vss m2m_unit
Xunit8_44 top8 vg bottom vss m2m_unit
Xunit8_45 top8 vg bottom vss m2m_unit
Xunit8_46 top8 vg bottom vss m2m_unit
Xunit8_47 top8 vg bottom vss m2m_unit
Xunit8_48 top8 vg bottom vss m2m_unit
Xunit8_49 top8 vg bottom vss m2m_unit
Xunit8_50 top8 vg bottom vss m2m_unit
Xunit8_51 top8 vg bottom vss m2m_unit
Xunit8_52 top8 vg bottom vss m2m_unit
Xunit8_53 top8 vg bottom vss m2m_unit
Xunit8_54 top8 vg bottom vss m2m_unit
Xunit8_55 top8 vg bottom vss m2m_unit
Xunit8_56 top8 vg bottom vss m2m_unit
Xunit8_57 top8 vg bottom vss m2m_unit
Xunit8_58 top8 vg bottom vss m2m_unit
Xunit8_59 top8 vg bottom vss m2m_unit
Xunit8_60 top8 vg bottom vss m2m_unit
Xunit8_61 top8 vg bottom vss m2m_unit
Xunit8_62 top8 vg bottom vss m2m_unit
Xunit8_63 top8 vg bottom vss m2m_unit
Xunit8_64 top8 vg bottom vss m2m_unit
Xunit8_65 top8 vg bottom vss m2m_unit
Xunit8_66 top8 vg bottom vss m2m_unit
Xunit8_67 top8 vg bottom vss m2m_unit
Xunit8_68 top8 vg bottom vss m2m_unit
Xunit8_69 top8 vg bottom vss m2m_unit
Xunit8_70 top8 vg bottom vss m2m_unit
Xunit8_71 top8 vg bottom vss m2m_unit
Xunit8_72 top8 vg bottom vss m2m_unit
Xunit8_73 top8 vg bottom vss m2m_unit
Xunit8_74 top8 vg bottom vss m2m_unit
Xunit8_75 top8 vg bottom vss m2m_unit
Xunit8_76 top8 vg bottom vss m2m_unit
Xunit8_77 top8 vg bottom vss m2m_unit
Xunit8_78 top8 vg bottom vss m2m_unit
Xunit8_79 top8 vg bottom vss m2m_unit
Xunit8_80 top8 vg bottom vss m2m_unit
Xunit8_81 top8 vg bottom vss m2m_unit
Xunit8_82 top8 vg bottom vss m2m_unit
Xunit8_83 top8 vg bottom vss m2m_unit
Xunit8_84 top8 vg bottom vss m2m_unit
Xunit8_85 top8 vg bottom vss m2m_unit
Xunit8_86 top8 vg bottom vss m2m_unit
Xunit8_87 top8 vg bottom vss m2m_unit
Xunit8_88 top8 vg bottom vss m2m_unit
Xunit8_89 top8 vg bottom vss m2m_unit
Xunit8_90 top8 vg bottom vss m2m_unit
Xunit8_91 top8 vg bottom vss m2m_unit
Xunit8_92 top8 vg bottom vss m2m_unit
Xunit8_93 top8 vg bottom vss m2m_unit
Xunit8_94 top8 vg bottom vss m2m_unit
Xunit8_95 top8 vg bottom vss m2m_unit
Xunit8_96 top8 vg bottom vss m2m_unit
Xunit8_97 top8 vg bottom vss m2m_unit
Xunit8_98 top8 vg bottom vss m2m_unit
Xunit8_99 top8 vg bottom vss m2m_unit
Xunit8_100 top8 vg bottom vss m2m_unit
Xunit8_101 top8 vg bottom vss m2m_unit
Xunit8_102 top8 vg bottom vss m2m_unit
Xunit8_103 top8 vg bottom vss m2m_unit
Xunit8_104 top8 vg bottom vss m2m_unit
Xunit8_105 top8 vg bottom vss m2m_unit
Xunit8_106 top8 vg bottom vss m2m_unit
Xunit8_107 top8 vg bottom vss m2m_unit
Xunit8_108 top8 vg bottom vss m2m_unit
Xunit8_109 top8 vg bottom vss m2m_unit
Xunit8_110 top8 vg bottom vss m2m_unit
Xunit8_111 top8 vg bottom vss m2m_unit
Xunit8_112 top8 vg bottom vss m2m_unit
Xunit8_113 top8 vg bottom vss m2m_unit
Xunit8_114 top8 vg bottom vss m2m_unit
Xunit8_115 top8 vg bottom vss m2m_unit
Xunit8_116 top8 vg bottom vss m2m_unit
Xunit8_117 top8 vg bottom vss m2m_unit
Xunit8_118 top8 vg bottom vss m2m_unit
Xunit8_119 top8 vg bottom vss m2m_unit
Xunit8_120 top8 vg bottom vss m2m_unit
Xunit8_121 top8 vg bottom vss m2m_unit
Xunit8_122 top8 vg bottom vss m2m_unit
Xunit8_123 top8 vg bottom vss m2m_unit
Xunit8_124 top8 vg bottom vss m2m_unit
Xunit8_125 top8 vg bottom vss m2m_unit
Xunit8_126 top8 vg bottom vss m2m_unit
Xunit8_127 top8 vg bottom vss m2m_unit
Xunit7_0 top7 vg bottom vss m2m_unit
Xunit7_1 top7 vg bottom vss m2m_unit
Xunit7_2 top7 vg bottom vss m2m_unit
Xunit7_3 top7 vg bottom vss m2m_unit
Xunit7_4 top7 vg bottom vss m2m_unit
Xunit7_5 top7 vg bottom vss m2m_unit
Xunit7_6 top7 vg bottom vss m2m_unit
Xunit7_7 top7 vg bottom vss m2m_unit
Xunit7_8 top7 vg bottom vss m2m_unit
Xunit7_9 top7 vg bottom vss m2m_unit
Xunit7_10 top7 vg bottom vss m2m_unit
Xunit7_11 top7 vg bottom vss m2m_unit
Xunit7_12 top7 vg bottom vss m2m_unit
Xunit7_13 top7 vg bottom vss m2m_unit
Xunit7_14 top7 vg bottom vss m2m_unit
Xunit7_15 top7 vg bottom vss m2m_unit
Xunit7_16 top7 vg bottom vss m2m_unit
Xunit7_17 top7 vg bottom vss m2m_unit
Xunit7_18 top7 vg bottom vss m2m_unit
Xunit7_19 top7 vg bottom vss m2m_unit
Xunit7_20 top7 vg bottom vss m2m_unit
Xunit7_21 top7 vg bottom vss m2m_unit
Xunit7_22 top7 vg bottom vss m2m_unit
Xunit7_23 top7 vg bottom vss m2m_unit
Xunit7_24 top7 vg bottom vss m2m_unit
Xunit7_25 top7 vg bottom vss m2m_unit
Xunit7_26 top7 vg bottom vss m2m_unit
Xunit7_27 top7 vg bottom vss m2m_unit
Xunit7_28 top7 vg bottom vss m2m_unit
Xunit7_29 top7 vg bottom vss m2m_unit
Xunit7_30 top7 vg bottom vss m2m_unit
Xunit7_31 top7 vg bottom vss m2m_unit
Xunit7_32 top7 vg bottom vss m2m_unit
Xunit7_33 top7 vg bottom vss m2m_unit
Xunit7_34 top7 vg bottom vss m2m_unit
Xunit7_35 top7 vg bottom vss m2m_unit
Xunit7_36 top7 vg bottom vss m2m_unit
Xunit7_37 top7 vg bottom vss m2m_unit
Xunit7_38 top7 vg bottom vss m2m_unit
Xunit7_39 top7 vg bottom vss m2m_unit
Xunit7_40 top7 vg bottom vss m2m_unit
Xunit7_41 top7 vg bottom vss m2m_unit
Xunit7_42 top7 vg bottom vss m2m_unit
Xunit7_43 top7 vg bottom vss m2m_unit
Xunit7_44 top7 vg bottom vss m2m_unit
Xunit7_45 top7 vg bottom vss m2m_unit
Xunit7_46 top7 vg bottom vss m2m_unit
Xunit7_47 top7 vg bottom vss m2m_unit
Xunit7_48 top7 vg bottom vss m2m_unit
Xunit7_49 top7 vg bottom vss m2m_unit
Xunit7_50 top7 vg bottom vss m2m_unit
Xunit7_51 top7 vg bottom vss m2m_unit
Xunit7_52 top7 vg bottom vss m2m_unit
Xunit7_53 top7 vg bottom vss m2m_unit
Xunit7_54 top7 vg bottom vss m2m_unit
Xunit7_55 top7 vg bottom vss m2m_unit
Xunit7_56 top7 vg bottom vss m2m_unit
Xunit7_57 top7 vg bottom vss m2m_unit
Xunit7_58 top7 vg bottom vss m2m_unit
Xunit7_59 top7 vg bottom vss m2m_unit
Xunit7_60 top7 vg bottom vss m2m_unit
Xunit7_61 top7 vg bottom vss m2m_unit
Xunit7_62 top7 vg bottom vss m2m_unit
Xunit7_63 top7 vg bottom vss m2m_unit
Xunit6_0 top6 vg bottom vss m2m_unit
Xunit6_1 top6 vg bottom vss m2m_unit
Xunit6_2 top6 vg bottom vss m2m_unit
Xunit6_3 top6 vg bottom vss m2m_unit
Xunit6_4 top6 vg bottom vss m2m_unit
Xunit6_5 top6 vg bottom vss m2m_unit
Xunit6_6 top6 vg bottom vss m2m_unit
Xunit6_7 top6 vg bottom vss m2m_unit
Xunit6_8 top6 vg bottom vss m2m_unit
Xunit6_9 top6 vg bottom vss m2m_unit
Xunit6_10 top6 vg bottom vss m2m_unit
Xunit6_11 top6 vg bottom vss m2m_unit
Xunit6_12 top6 vg bottom vss m2m_unit
Xunit6_13 top6 vg bottom vss m2m_unit
Xunit6_14 top6 vg bottom vss m2m_unit
Xunit6_15 top6 vg bottom vss m2m_unit
Xunit6_16 top6 vg bottom vss m2m_unit
Xunit6_17 top6 vg bottom vss m2m_unit
Xunit6_18 top6 vg bottom vss m2m_unit
Xunit6_19 top6 vg bottom vss m2m_unit
Xunit6_20 top6 vg bottom vss m2m_unit
Xunit6_21 top6 vg bottom vss m2m_unit
Xunit6_22 top6 vg bottom vss m2m_unit
Xunit6_23 top6 vg bottom vss m2m_unit
Xunit6_24 top6 vg bottom vss m2m_unit
Xunit6_25 top6 vg bottom vss m2m_unit
Xunit6_26 top6 vg bottom vss m2m_unit
Xunit6_27 top6 vg bottom vss m2m_unit
Xunit6_28 top6 vg bottom vss m2m_unit
Xunit6_29 top6 vg bottom vss m2m_unit
Xunit6_30 top6 vg bottom vss m2m_unit
Xunit6_31 top6 vg bottom vss m2m_unit
Xunit5_0 top5 vg bottom vss m2m_unit
Xunit5_1 top5 vg bottom vss m2m_unit
Xunit5_2 top5 vg bottom vss m2m_unit
Xunit5_3 top5 vg bottom vss m2m_unit
Xunit5_4 top5 vg bottom vss m2m_unit
Xunit5_5 top5 vg bottom vss m2m_unit
Xunit5_6 top5 vg bottom vss m2m_unit
Xunit5_7 top5 vg bottom vss m2m_unit
Xunit5_8 top5 vg bottom vss m2m_unit
Xunit5_9 top5 vg bottom vss m2m_unit
Xunit5_10 top5 vg bottom vss m2m_unit
Xunit5_11 top5 vg bottom vss m2m_unit
Xunit5_12 top5 vg bottom vss m2m_unit
Xunit5_13 top5 vg bottom vss m2m_unit
Xunit5_14 top5 vg bottom vss m2m_unit
Xunit5_15 top5 vg bottom vss m2m_unit
Xunit4_0 top4 vg bottom vss m2m_unit
Xunit4_1 top4 vg bottom vss m2m_unit
Xunit4_2 top4 vg bottom vss m2m_unit
Xunit4_3 top4 vg bottom vss m2m_unit
Xunit4_4 top4 vg bottom vss m2m_unit
Xunit4_5 top4 vg bottom vss m2m_unit
Xunit4_6 top4 vg bottom vss m2m_unit
Xunit4_7 top4 vg bottom vss m2m_unit
Xunit3_0 top3 vg bottom vss m2m_unit
Xunit3_1 top3 vg bottom vss m2m_unit
Xunit3_2 top3 vg bottom vss m2m_unit
Xunit3_3 top3 vg bottom vss m2m_unit
Xunit2_0 top2 vg bottom vss m2m_unit
Xunit2_1 top2 vg bottom vss m2m_unit
Xunit1_0 top1 vg bottom vss m2m_unit
* bit 0 and the end are two units in series, 4 to 7 % light over the corners (under 0.08 lsb)
Xhalf0a top0 vg half0 vss m2m_unit
Xhalf0b half0 vg bottom vss m2m_unit
Xhalfenda busn vg halfend vss m2m_unit
Xhalfendb halfend vg bottom vss m2m_unit

* main steering
* lvt, a standard device does not turn on at 1.62 v with its source at 0.73 v
XMp9 busp gp9 top9 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMn9 busn gn9 top9 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMp8 busp gp8 top8 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMn8 busn gn8 top8 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp7 busp gp7 top7 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn7 busn gn7 top7 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp6 busp gp6 top6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn6 busn gn6 top6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp5 busp gp5 top5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn5 busn gn5 top5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp4 busp gp4 top4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn4 busn gn4 top4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp3 busp gp3 top3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn3 busn gn3 top3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 busp gp2 top2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2 busn gn2 top2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1 busp gp1 top1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1 busn gn1 top1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0 busp gp0 top0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn0 busn gn0 top0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim pool, an m-2m ladder of pool units on bottom
* f = 1/129 of i_ref at tt, slow and fast alike
Xpoolseries2 q2 vg bottom vss pool_unit
Xpoolseries1 q1 vg q2 vss pool_unit
Xpoolseries0 q0 vg q1 vss pool_unit
Xpoollowerend qmid vg q0 vss pool_unit
Xpoolupperend busn vg qmid vss pool_unit

* trim bit 9
Xentry9 r9_6 vg bottom vss pool_unit
Xtrimseries9_6 r9_5 vg r9_6 vss pool_unit
Xtrimseries9_5 r9_4 vg r9_5 vss pool_unit
Xtrimseries9_4 r9_3 vg r9_4 vss pool_unit
Xtrimseries9_3 r9_2 vg r9_3 vss pool_unit
Xtrimseries9_2 r9_1 vg r9_2 vss pool_unit
Xtrimseries9_1 r9_0 vg r9_1 vss pool_unit
Xtrimlower9_6 tmid9_6 vg r9_6 vss pool_unit
Xtrimupper9_6 ttop9_6 vg tmid9_6 vss pool_unit
Xtrimlower9_5 tmid9_5 vg r9_5 vss pool_unit
Xtrimupper9_5 ttop9_5 vg tmid9_5 vss pool_unit
Xtrimlower9_4 tmid9_4 vg r9_4 vss pool_unit
Xtrimupper9_4 ttop9_4 vg tmid9_4 vss pool_unit
Xtrimlower9_3 tmid9_3 vg r9_3 vss pool_unit
Xtrimupper9_3 ttop9_3 vg tmid9_3 vss pool_unit
Xtrimlower9_2 tmid9_2 vg r9_2 vss pool_unit
Xtrimupper9_2 ttop9_2 vg tmid9_2 vss pool_unit
Xtrimlower9_1 tmid9_1 vg r9_1 vss pool_unit
Xtrimupper9_1 ttop9_1 vg tmid9_1 vss pool_unit
Xtrimlower9_0 tmid9_0 vg r9_0 vss pool_unit
Xtrimupper9_0 ttop9_0 vg tmid9_0 vss pool_unit
Xtrimlowerend9 tmidend9 vg r9_0 vss pool_unit
Xtrimupperend9 busn vg tmidend9 vss pool_unit
XMtp9_6 busp tp9_6 ttop9_6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn9_6 busn tn9_6 ttop9_6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp9_5 busp tp9_5 ttop9_5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn9_5 busn tn9_5 ttop9_5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp9_4 busp tp9_4 ttop9_4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn9_4 busn tn9_4 ttop9_4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp9_3 busp tp9_3 ttop9_3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn9_3 busn tn9_3 ttop9_3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp9_2 busp tp9_2 ttop9_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn9_2 busn tn9_2 ttop9_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp9_1 busp tp9_1 ttop9_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn9_1 busn tn9_1 ttop9_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp9_0 busp tp9_0 ttop9_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn9_0 busn tn9_0 ttop9_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim bit 8
Xentry8 r8_5 vg q2 vss pool_unit
Xtrimseries8_5 r8_4 vg r8_5 vss pool_unit
Xtrimseries8_4 r8_3 vg r8_4 vss pool_unit
Xtrimseries8_3 r8_2 vg r8_3 vss pool_unit
Xtrimseries8_2 r8_1 vg r8_2 vss pool_unit
Xtrimseries8_1 r8_0 vg r8_1 vss pool_unit
Xtrimlower8_5 tmid8_5 vg r8_5 vss pool_unit
Xtrimupper8_5 ttop8_5 vg tmid8_5 vss pool_unit
Xtrimlower8_4 tmid8_4 vg r8_4 vss pool_unit
Xtrimupper8_4 ttop8_4 vg tmid8_4 vss pool_unit
Xtrimlower8_3 tmid8_3 vg r8_3 vss pool_unit
Xtrimupper8_3 ttop8_3 vg tmid8_3 vss pool_unit
Xtrimlower8_2 tmid8_2 vg r8_2 vss pool_unit
Xtrimupper8_2 ttop8_2 vg tmid8_2 vss pool_unit
Xtrimlower8_1 tmid8_1 vg r8_1 vss pool_unit
Xtrimupper8_1 ttop8_1 vg tmid8_1 vss pool_unit
Xtrimlower8_0 tmid8_0 vg r8_0 vss pool_unit
Xtrimupper8_0 ttop8_0 vg tmid8_0 vss pool_unit
Xtrimlowerend8 tmidend8 vg r8_0 vss pool_unit
Xtrimupperend8 busn vg tmidend8 vss pool_unit
XMtp8_5 busp tp8_5 ttop8_5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn8_5 busn tn8_5 ttop8_5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp8_4 busp tp8_4 ttop8_4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn8_4 busn tn8_4 ttop8_4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp8_3 busp tp8_3 ttop8_3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn8_3 busn tn8_3 ttop8_3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp8_2 busp tp8_2 ttop8_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn8_2 busn tn8_2 ttop8_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp8_1 busp tp8_1 ttop8_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn8_1 busn tn8_1 ttop8_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp8_0 busp tp8_0 ttop8_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn8_0 busn tn8_0 ttop8_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim bit 7
Xentry7 r7_4 vg q1 vss pool_unit
Xtrimseries7_4 r7_3 vg r7_4 vss pool_unit
Xtrimseries7_3 r7_2 vg r7_3 vss pool_unit
Xtrimseries7_2 r7_1 vg r7_2 vss pool_unit
Xtrimseries7_1 r7_0 vg r7_1 vss pool_unit
Xtrimlower7_4 tmid7_4 vg r7_4 vss pool_unit
Xtrimupper7_4 ttop7_4 vg tmid7_4 vss pool_unit
Xtrimlower7_3 tmid7_3 vg r7_3 vss pool_unit
Xtrimupper7_3 ttop7_3 vg tmid7_3 vss pool_unit
Xtrimlower7_2 tmid7_2 vg r7_2 vss pool_unit
Xtrimupper7_2 ttop7_2 vg tmid7_2 vss pool_unit
Xtrimlower7_1 tmid7_1 vg r7_1 vss pool_unit
Xtrimupper7_1 ttop7_1 vg tmid7_1 vss pool_unit
Xtrimlower7_0 tmid7_0 vg r7_0 vss pool_unit
Xtrimupper7_0 ttop7_0 vg tmid7_0 vss pool_unit
Xtrimlowerend7 tmidend7 vg r7_0 vss pool_unit
Xtrimupperend7 busn vg tmidend7 vss pool_unit
XMtp7_4 busp tp7_4 ttop7_4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn7_4 busn tn7_4 ttop7_4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp7_3 busp tp7_3 ttop7_3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn7_3 busn tn7_3 ttop7_3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp7_2 busp tp7_2 ttop7_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn7_2 busn tn7_2 ttop7_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp7_1 busp tp7_1 ttop7_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn7_1 busn tn7_1 ttop7_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp7_0 busp tp7_0 ttop7_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn7_0 busn tn7_0 ttop7_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim bit 6
Xentry6 r6_3 vg q0 vss pool_unit
Xtrimseries6_3 r6_2 vg r6_3 vss pool_unit
Xtrimseries6_2 r6_1 vg r6_2 vss pool_unit
Xtrimseries6_1 r6_0 vg r6_1 vss pool_unit
Xtrimlower6_3 tmid6_3 vg r6_3 vss pool_unit
Xtrimupper6_3 ttop6_3 vg tmid6_3 vss pool_unit
Xtrimlower6_2 tmid6_2 vg r6_2 vss pool_unit
Xtrimupper6_2 ttop6_2 vg tmid6_2 vss pool_unit
Xtrimlower6_1 tmid6_1 vg r6_1 vss pool_unit
Xtrimupper6_1 ttop6_1 vg tmid6_1 vss pool_unit
Xtrimlower6_0 tmid6_0 vg r6_0 vss pool_unit
Xtrimupper6_0 ttop6_0 vg tmid6_0 vss pool_unit
Xtrimlowerend6 tmidend6 vg r6_0 vss pool_unit
Xtrimupperend6 busn vg tmidend6 vss pool_unit
XMtp6_3 busp tp6_3 ttop6_3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn6_3 busn tn6_3 ttop6_3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp6_2 busp tp6_2 ttop6_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn6_2 busn tn6_2 ttop6_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp6_1 busp tp6_1 ttop6_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn6_1 busn tn6_1 ttop6_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp6_0 busp tp6_0 ttop6_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn6_0 busn tn6_0 ttop6_0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire, estimate
Cwbusp busp vss 40f
* wire, estimate
Cwbusn busn vss 40f
* wire, estimate
Cwbottom bottom vss 60f
* wire, estimate
Cwvg vg vss 100f
* wire, estimate
Cwtop9 top9 vss 30f
* wire, estimate
Cwtop8 top8 vss 20f
* wire, estimate
Cwtop7 top7 vss 15f
.ends
