* wiring of the drawn slicer, from signoff extract on the slicer cell of layout/rx_frontend_slicer.tcl
* at commit d63e9de, capacitance only; each coupling kept between its own two nets, those under 0.05 fF (3.8 fF in all) left out
cw0 cap_n0 cap_n1 0.52f
cw1 cap_n0 cap_n2 0.07f
cw2 cap_n0 cap_n3 0.81f
cw3 cap_n0 cap_n4 0.36f
cw4 cap_n0 clk 0.09f
cw5 cap_n0 drain_n 0.65f
cw6 cap_n0 vdd 0.51f
cw7 cap_n0 vss 2.06f
cw8 cap_n1 cap_n2 0.54f
cw9 cap_n1 cap_n4 0.95f
cw10 cap_n1 cap_n5 0.08f
cw11 cap_n1 clk 0.10f
cw12 cap_n1 drain_n 0.51f
cw13 cap_n1 enable_n_b4 0.20f
cw14 cap_n1 vdd 0.45f
cw15 cap_n1 vss 1.35f
cw16 cap_n2 cap_n3 0.80f
cw17 cap_n2 cap_n5 0.45f
cw18 cap_n2 clk 0.09f
cw19 cap_n2 drain_n 0.60f
cw20 cap_n2 enable_n_b4 0.19f
cw21 cap_n2 vdd 0.53f
cw22 cap_n2 vss 1.54f
cw23 cap_n3 cap_n4 0.98f
cw24 cap_n3 clk 0.12f
cw25 cap_n3 drain_n 0.88f
cw26 cap_n3 enable_n_b3 0.60f
cw27 cap_n3 vdd 1.05f
cw28 cap_n3 vss 3.28f
cw29 cap_n4 cap_n5 1.11f
cw30 cap_n4 clk 0.16f
cw31 cap_n4 drain_n 1.59f
cw32 cap_n4 enable_n_b3 0.10f
cw33 cap_n4 enable_n_b4 0.34f
cw34 cap_n4 vdd 0.75f
cw35 cap_n4 vss 4.38f
cw36 cap_n5 clk 0.39f
cw37 cap_n5 drain_n 2.64f
cw38 cap_n5 enable_n_b2 1.09f
cw39 cap_n5 enable_n_b4 0.45f
cw40 cap_n5 enable_n_b5 0.52f
cw41 cap_n5 vdd 1.53f
cw42 cap_n5 vss 6.63f
cw43 cap_p0 cap_p1 0.37f
cw44 cap_p0 cap_p3 1.93f
cw45 cap_p0 clk 0.07f
cw46 cap_p0 drain_p 0.55f
cw47 cap_p0 enable_p_b4 0.48f
cw48 cap_p0 vdd 0.88f
cw49 cap_p0 vss 1.43f
cw50 cap_p1 cap_p2 0.55f
cw51 cap_p1 cap_p3 0.16f
cw52 cap_p1 cap_p4 0.49f
cw53 cap_p1 clk 0.11f
cw54 cap_p1 drain_p 0.73f
cw55 cap_p1 enable_p_b3 0.21f
cw56 cap_p1 vdd 0.76f
cw57 cap_p1 vss 1.39f
cw58 cap_p2 cap_p3 0.72f
cw59 cap_p2 cap_p4 0.13f
cw60 cap_p2 cap_p5 0.09f
cw61 cap_p2 clk 0.07f
cw62 cap_p2 drain_p 0.75f
cw63 cap_p2 vdd 0.86f
cw64 cap_p2 vss 1.48f
cw65 cap_p3 cap_p4 1.37f
cw66 cap_p3 clk 0.12f
cw67 cap_p3 drain_p 1.03f
cw68 cap_p3 enable_p_b3 0.28f
cw69 cap_p3 enable_p_b4 0.09f
cw70 cap_p3 vdd 1.04f
cw71 cap_p3 vss 3.10f
cw72 cap_p4 cap_p5 1.13f
cw73 cap_p4 clk 0.16f
cw74 cap_p4 drain_p 1.87f
cw75 cap_p4 enable_p_b1 0.06f
cw76 cap_p4 enable_p_b3 0.22f
cw77 cap_p4 enable_p_b4 0.16f
cw78 cap_p4 vdd 1.02f
cw79 cap_p4 vss 4.56f
cw80 cap_p5 clk 0.26f
cw81 cap_p5 drain_p 2.58f
cw82 cap_p5 enable_p_b2 0.47f
cw83 cap_p5 enable_p_b5 1.04f
cw84 cap_p5 vdd 1.58f
cw85 cap_p5 vss 6.54f
cw86 clk down_q 0.10f
cw87 clk down_qb 0.11f
cw88 clk drain_n 0.98f
cw89 clk drain_p 0.36f
cw90 clk enable_n_b0 0.57f
cw91 clk enable_n_b1 0.51f
cw92 clk enable_n_b2 0.33f
cw93 clk enable_n_b3 0.41f
cw94 clk enable_n_b4 0.32f
cw95 clk enable_n_b5 1.68f
cw96 clk enable_p_b0 0.55f
cw97 clk enable_p_b1 0.57f
cw98 clk enable_p_b2 0.45f
cw99 clk enable_p_b3 0.42f
cw100 clk enable_p_b4 0.33f
cw101 clk enable_p_b5 0.34f
cw102 clk inn 0.15f
cw103 clk inp 0.92f
cw104 clk latch_n 0.44f
cw105 clk latch_p 1.00f
cw106 clk q 0.62f
cw107 clk qb 1.13f
cw108 clk tail 1.14f
cw109 clk vdd 8.21f
cw110 clk vss 13.04f
cw111 down_q down_qb 0.90f
cw112 down_q latch_n 0.66f
cw113 down_q q 0.68f
cw114 down_q qb 0.11f
cw115 down_q vdd 0.62f
cw116 down_q vss 1.13f
cw117 down_qb latch_n 1.08f
cw118 down_qb latch_p 0.15f
cw119 down_qb qb 0.15f
cw120 down_qb vdd 0.73f
cw121 down_qb vss 0.96f
cw122 drain_n drain_p 0.31f
cw123 drain_n enable_n_b2 0.06f
cw124 drain_n enable_n_b3 0.08f
cw125 drain_n enable_n_b4 0.16f
cw126 drain_n enable_n_b5 0.20f
cw127 drain_n inn 0.77f
cw128 drain_n inp 0.10f
cw129 drain_n latch_n 1.91f
cw130 drain_n latch_p 0.12f
cw131 drain_n q 0.28f
cw132 drain_n tail 6.15f
cw133 drain_n vdd 4.74f
cw134 drain_n vss 3.27f
cw135 drain_p enable_p_b2 0.06f
cw136 drain_p enable_p_b3 0.10f
cw137 drain_p enable_p_b4 0.12f
cw138 drain_p enable_p_b5 0.21f
cw139 drain_p inn 0.65f
cw140 drain_p inp 0.88f
cw141 drain_p latch_n 0.10f
cw142 drain_p latch_p 2.43f
cw143 drain_p tail 5.94f
cw144 drain_p vdd 4.53f
cw145 drain_p vss 4.66f
cw146 enable_n_b0 enable_n_b1 2.54f
cw147 enable_n_b0 enable_n_b2 0.08f
cw148 enable_n_b0 enable_n_b3 0.76f
cw149 enable_n_b0 enable_n_b4 0.09f
cw150 enable_n_b0 enable_p_b0 0.41f
cw151 enable_n_b0 foot_n 0.57f
cw152 enable_n_b0 sign_b 0.36f
cw153 enable_n_b0 trim[0] 0.09f
cw154 enable_n_b0 trim[6] 0.05f
cw155 enable_n_b0 vdd 1.54f
cw156 enable_n_b0 vss 1.69f
cw157 enable_n_b1 enable_n_b2 1.71f
cw158 enable_n_b1 enable_n_b3 0.09f
cw159 enable_n_b1 enable_n_b4 3.46f
cw160 enable_n_b1 enable_n_b5 0.07f
cw161 enable_n_b1 enable_p_b0 0.07f
cw162 enable_n_b1 foot_n 0.64f
cw163 enable_n_b1 sign_b 0.11f
cw164 enable_n_b1 trim[1] 0.08f
cw165 enable_n_b1 trim[6] 0.05f
cw166 enable_n_b1 vdd 1.21f
cw167 enable_n_b1 vss 1.30f
cw168 enable_n_b2 enable_n_b3 1.49f
cw169 enable_n_b2 enable_n_b4 0.47f
cw170 enable_n_b2 enable_n_b5 1.51f
cw171 enable_n_b2 foot_n 0.57f
cw172 enable_n_b2 q 0.07f
cw173 enable_n_b2 sign_b 0.08f
cw174 enable_n_b2 trim[2] 0.08f
cw175 enable_n_b2 trim[6] 0.09f
cw176 enable_n_b2 vdd 1.19f
cw177 enable_n_b2 vss 1.30f
cw178 enable_n_b3 enable_n_b4 1.97f
cw179 enable_n_b3 enable_n_b5 0.11f
cw180 enable_n_b3 foot_n 0.64f
cw181 enable_n_b3 trim[3] 0.08f
cw182 enable_n_b3 trim[6] 0.09f
cw183 enable_n_b3 vdd 1.97f
cw184 enable_n_b3 vss 2.69f
cw185 enable_n_b4 enable_n_b5 1.77f
cw186 enable_n_b4 foot_n 0.57f
cw187 enable_n_b4 trim[4] 0.08f
cw188 enable_n_b4 trim[6] 0.11f
cw189 enable_n_b4 vdd 1.61f
cw190 enable_n_b4 vss 1.74f
cw191 enable_n_b5 foot_n 0.31f
cw192 enable_n_b5 q 0.05f
cw193 enable_n_b5 qb 0.08f
cw194 enable_n_b5 trim[5] 0.09f
cw195 enable_n_b5 trim[6] 0.11f
cw196 enable_n_b5 vdd 3.13f
cw197 enable_n_b5 vss 2.28f
cw198 enable_p_b0 enable_p_b1 2.15f
cw199 enable_p_b0 enable_p_b2 0.10f
cw200 enable_p_b0 enable_p_b3 3.27f
cw201 enable_p_b0 enable_p_b4 0.86f
cw202 enable_p_b0 enable_p_b5 0.08f
cw203 enable_p_b0 foot_p 0.57f
cw204 enable_p_b0 sign_b 0.27f
cw205 enable_p_b0 trim[0] 0.71f
cw206 enable_p_b0 trim[1] 0.61f
cw207 enable_p_b0 vdd 1.48f
cw208 enable_p_b0 vss 1.41f
cw209 enable_p_b1 enable_p_b2 1.96f
cw210 enable_p_b1 enable_p_b3 0.71f
cw211 enable_p_b1 enable_p_b4 0.08f
cw212 enable_p_b1 enable_p_b5 0.30f
cw213 enable_p_b1 foot_p 0.64f
cw214 enable_p_b1 sign_b 0.13f
cw215 enable_p_b1 trim[1] 0.71f
cw216 enable_p_b1 trim[2] 0.60f
cw217 enable_p_b1 vdd 1.28f
cw218 enable_p_b1 vss 1.63f
cw219 enable_p_b2 enable_p_b3 1.44f
cw220 enable_p_b2 enable_p_b4 0.30f
cw221 enable_p_b2 enable_p_b5 0.36f
cw222 enable_p_b2 foot_p 0.57f
cw223 enable_p_b2 sign_b 0.19f
cw224 enable_p_b2 trim[2] 0.56f
cw225 enable_p_b2 trim[3] 0.45f
cw226 enable_p_b2 vdd 1.28f
cw227 enable_p_b2 vss 1.60f
cw228 enable_p_b3 enable_p_b4 1.88f
cw229 enable_p_b3 enable_p_b5 0.10f
cw230 enable_p_b3 foot_p 0.64f
cw231 enable_p_b3 inn 0.17f
cw232 enable_p_b3 sign_b 0.10f
cw233 enable_p_b3 trim[3] 0.56f
cw234 enable_p_b3 trim[4] 0.47f
cw235 enable_p_b3 vdd 1.74f
cw236 enable_p_b3 vss 1.72f
cw237 enable_p_b4 enable_p_b5 1.43f
cw238 enable_p_b4 foot_p 0.57f
cw239 enable_p_b4 inn 0.63f
cw240 enable_p_b4 inp 0.64f
cw241 enable_p_b4 sign_b 0.10f
cw242 enable_p_b4 trim[4] 0.41f
cw243 enable_p_b4 trim[5] 0.33f
cw244 enable_p_b4 vdd 1.64f
cw245 enable_p_b4 vss 2.98f
cw246 enable_p_b5 foot_p 0.31f
cw247 enable_p_b5 inn 0.06f
cw248 enable_p_b5 inp 1.52f
cw249 enable_p_b5 latch_p 0.27f
cw250 enable_p_b5 trim[5] 0.44f
cw251 enable_p_b5 vdd 1.83f
cw252 enable_p_b5 vss 2.58f
cw253 foot_n sign_b 0.09f
cw254 foot_n trim[0] 0.05f
cw255 foot_n trim[6] 0.06f
cw256 foot_n vss 1.66f
cw257 foot_p sign_b 0.12f
cw258 foot_p trim[0] 0.09f
cw259 foot_p trim[1] 0.07f
cw260 foot_p trim[2] 0.07f
cw261 foot_p trim[3] 0.07f
cw262 foot_p trim[4] 0.07f
cw263 foot_p trim[5] 0.07f
cw264 foot_p vss 1.66f
cw265 inn inp 1.86f
cw266 inn tail 0.78f
cw267 inn vdd 0.96f
cw268 inn vss 3.21f
cw269 inp tail 0.74f
cw270 inp vdd 0.28f
cw271 inp vss 2.88f
cw272 latch_n latch_p 5.30f
cw273 latch_n q 0.29f
cw274 latch_n qb 0.55f
cw275 latch_n vdd 2.58f
cw276 latch_n vss 1.32f
cw277 latch_p q 0.96f
cw278 latch_p qb 0.10f
cw279 latch_p vdd 2.33f
cw280 latch_p vss 1.60f
cw281 q qb 2.98f
cw282 q vdd 3.85f
cw283 q vss 3.08f
cw284 qb vdd 1.24f
cw285 qb vss 3.00f
cw286 sign_b trim[0] 0.60f
cw287 sign_b trim[1] 0.39f
cw288 sign_b trim[2] 0.45f
cw289 sign_b trim[3] 0.50f
cw290 sign_b trim[4] 0.56f
cw291 sign_b trim[5] 0.71f
cw292 sign_b trim[6] 2.17f
cw293 sign_b vdd 2.14f
cw294 sign_b vss 2.09f
cw295 tail vdd 0.24f
cw296 tail vss 13.31f
cw297 trim[0] trim[1] 2.60f
cw298 trim[0] trim[2] 0.07f
cw299 trim[0] trim[6] 0.81f
cw300 trim[0] vdd 0.40f
cw301 trim[0] vss 0.63f
cw302 trim[1] trim[2] 3.39f
cw303 trim[1] trim[6] 0.32f
cw304 trim[1] vdd 0.34f
cw305 trim[1] vss 0.64f
cw306 trim[2] trim[3] 4.25f
cw307 trim[2] trim[6] 0.38f
cw308 trim[2] vdd 0.34f
cw309 trim[2] vss 0.71f
cw310 trim[3] trim[4] 5.03f
cw311 trim[3] trim[6] 0.45f
cw312 trim[3] vdd 0.33f
cw313 trim[3] vss 0.79f
cw314 trim[4] trim[5] 5.88f
cw315 trim[4] trim[6] 0.52f
cw316 trim[4] vdd 0.32f
cw317 trim[4] vss 0.87f
cw318 trim[5] trim[6] 3.53f
cw319 trim[5] vdd 0.34f
cw320 trim[5] vss 1.93f
cw321 trim[6] vdd 1.00f
cw322 trim[6] vss 2.04f
cw323 vdd vss 16.98f
