[IBIS Ver]   5.0
[File Name]  tram_line.ibs
[File Rev]   1.0
[Source]     tram-line model bench, schematic with estimated wire loads, typ, slow and fast corners
[Notes]      Die models of one tram-line data bit, transmit and receive, at the die pad.
             Pad metal (98 fF in the project's channel model) and the bump belong to
             the interposer's own netlist. min is the slow corner (ss, 125 C) and
             max the fast corner (ff, -40 C), each on its own receive-die supply.
             Written by python3 -m model.views; schematic with estimated wire loads.
[Disclaimer] Models from schematic simulation, not from silicon.

[Component]  tram_line_tx
[Manufacturer] tram-line project
[Package]
|            typ           min           max
R_pkg        0             NA            NA
L_pkg        0             NA            NA
C_pkg        0             NA            NA
[Pin]  signal_name  model_name
data_tx  data_tx  tram_line_tx
clock_tx clock_tx tram_line_tx
vdd_tx   vdd_tx   POWER
vss_tx   vss_tx   GND

[Component]  tram_line_rx
[Manufacturer] tram-line project
[Package]
|            typ           min           max
R_pkg        0             NA            NA
L_pkg        0             NA            NA
C_pkg        0             NA            NA
[Pin]  signal_name  model_name
data_rx  data_rx  tram_line_rx
clock_rx clock_rx tram_line_rx
vdd_rx   vdd_rx   POWER
vss_rx   vss_rx   GND

[Model]  tram_line_tx
Model_type   3-state
C_comp          9.7823e-14    1.0626e-13    9.3476e-14
|
[Voltage Range]           1.2          1.14          1.26
[Temperature Range]            25           125           -40
[Pulldown]
| voltage     I(typ)        I(min)        I(max)
-1.26           -0.0034943    -0.0028846    -0.0038127
-1.218          -0.0034697    -0.0028912    -0.0037872
-1.176          -0.0034433    -0.0028927    -0.0037597
-1.134           -0.003415    -0.0028894      -0.00373
-1.092          -0.0033845    -0.0028799    -0.0036982
-1.05           -0.0033519    -0.0028648    -0.0036638
-1.008          -0.0033167    -0.0028437    -0.0036267
-0.966          -0.0032787    -0.0028179    -0.0035865
-0.924          -0.0032374    -0.0027871    -0.0035427
-0.882          -0.0031925    -0.0027514    -0.0034949
-0.84           -0.0031434    -0.0027107    -0.0034425
-0.798          -0.0030894    -0.0026649    -0.0033848
-0.756          -0.0030297    -0.0026136    -0.0033211
-0.714          -0.0029634    -0.0025562    -0.0032506
-0.672          -0.0028892    -0.0024919    -0.0031706
-0.63           -0.0028057    -0.0024195    -0.0030813
-0.588          -0.0027108    -0.0023376      -0.00298
-0.546          -0.0026023    -0.0022444    -0.0028642
-0.504          -0.0024774    -0.0021376     -0.002731
-0.462           -0.002333    -0.0020151    -0.0025769
-0.42           -0.0021669    -0.0018748    -0.0023988
-0.378          -0.0019784    -0.0017158    -0.0021948
-0.336          -0.0017718    -0.0015406    -0.0019685
-0.294          -0.0015545    -0.0013544    -0.0017279
-0.252          -0.0013332    -0.0011627    -0.0014819
-0.21           -0.0011107   -0.00096903    -0.0012347
-0.168         -0.00088811   -0.00077481   -0.00098735
-0.126         -0.00066566   -0.00058061   -0.00074015
-0.084         -0.00044345   -0.00038666   -0.00049317
-0.042         -0.00022155   -0.00019308   -0.00024644
0               1.5367e-09    1.6503e-08    5.4357e-10
0.042           0.00022114    0.00019252    0.00024612
0.084           0.00044184    0.00038435    0.00049193
0.126           0.00066206    0.00057537    0.00073733
0.168           0.00088167    0.00076552    0.00098231
0.21             0.0011006    0.00095455     0.0012268
0.252            0.0013189     0.0011424     0.0014709
0.294            0.0015364     0.0013288     0.0017144
0.336            0.0017531     0.0015136     0.0019573
0.378            0.0019687     0.0016967     0.0021996
0.42             0.0021835     0.0018779     0.0024413
0.462             0.002397      0.002057     0.0026822
0.504            0.0026094     0.0022335     0.0029225
0.546            0.0028205     0.0024074     0.0031619
0.588            0.0030302     0.0025783     0.0034004
0.63             0.0032383     0.0027459      0.003638
0.672            0.0034447     0.0029097     0.0038747
0.714            0.0036492     0.0030694     0.0041103
0.756            0.0038518     0.0032246     0.0043447
0.798            0.0040522     0.0033748      0.004578
0.84             0.0042503     0.0035196       0.00481
0.882            0.0044457     0.0036584     0.0050407
0.924            0.0046383     0.0037908     0.0052699
0.966            0.0048279     0.0039164     0.0054975
1.008            0.0050142     0.0040349     0.0057236
1.05             0.0051969      0.004146     0.0059478
1.092            0.0053758     0.0042496     0.0061702
1.134            0.0055505     0.0043458     0.0063906
1.176            0.0057208     0.0044346      0.006609
1.218            0.0058862     0.0045164      0.006825
1.26             0.0060466     0.0045915     0.0070387
1.302            0.0062013     0.0046602     0.0072497
1.344            0.0063503     0.0047227      0.007458
1.386            0.0064931     0.0047783     0.0076634
1.428            0.0066291     0.0048247     0.0078657
1.47             0.0067567     0.0048568     0.0080644
1.512            0.0068715     0.0048687     0.0082583
1.554            0.0069646     0.0048574      0.008443
1.596            0.0070272     0.0048237     0.0086072
1.638            0.0070574     0.0047704     0.0087382
1.68             0.0070586     0.0047006     0.0088331
1.722            0.0070348     0.0046169      0.008896
1.764            0.0069907     0.0045217     0.0089332
1.806            0.0069295      0.004417     0.0089491
1.848            0.0068537      0.004304     0.0089468
1.89             0.0067655     0.0041841     0.0089288
1.932            0.0066664     0.0040579     0.0088982
1.974            0.0065579     0.0039263     0.0088533
2.016            0.0064411     0.0037897     0.0087969
2.058            0.0063171     0.0036486     0.0087297
2.1              0.0061865     0.0035033     0.0086514
2.142              0.00605     0.0033539     0.0085648
2.184            0.0059083     0.0032011     0.0084694
2.226             0.005762     0.0030442     0.0083658
2.268            0.0056116     0.0028838     0.0082544
2.31             0.0054577     0.0027203     0.0081358
2.352            0.0052999     0.0025551     0.0080104
2.394            0.0051389     0.0023907     0.0078791
2.436             0.004975      0.002232     0.0077414
2.478            0.0048085     0.0020839      0.007598
2.52             0.0046395     0.0019494     0.0074494
[Pullup]
| vdd-voltage I(typ)        I(min)        I(max)
-1.26            0.0030587     0.0025905     0.0034326
-1.218           0.0030411     0.0025885     0.0034113
-1.176           0.0030222     0.0025832     0.0033884
-1.134           0.0030017     0.0025747     0.0033638
-1.092           0.0029795     0.0025632     0.0033373
-1.05            0.0029554     0.0025485      0.003309
-1.008           0.0029294     0.0025306     0.0032785
-0.966           0.0029011     0.0025097     0.0032455
-0.924           0.0028703     0.0024858     0.0032099
-0.882           0.0028365     0.0024586     0.0031712
-0.84            0.0027995      0.002428      0.003129
-0.798           0.0027586     0.0023934     0.0030834
-0.756           0.0027134     0.0023545     0.0030329
-0.714           0.0026631     0.0023109     0.0029771
-0.672           0.0026069     0.0022616     0.0029153
-0.63            0.0025436     0.0022058     0.0028454
-0.588           0.0024717     0.0021422     0.0027677
-0.546           0.0023895     0.0020694     0.0026795
-0.504           0.0022945     0.0019852     0.0025783
-0.462           0.0021834     0.0018874     0.0024608
-0.42            0.0020523     0.0017729     0.0023225
-0.378           0.0018965     0.0016389     0.0021569
-0.336           0.0017148     0.0014848     0.0019598
-0.294           0.0015126     0.0013136     0.0017337
-0.252           0.0012999     0.0011314     0.0014912
-0.21            0.0010836    0.00094417     0.0012435
-0.168          0.00086644    0.00075522    0.00099453
-0.126          0.00064935    0.00056594    0.00074555
-0.084          0.00043253    0.00037685    0.00049677
-0.042          0.00021607    0.00018818    0.00024825
0              -3.9129e-10   -3.5381e-09    2.1583e-11
0.042          -0.00021565   -0.00018761   -0.00024795
0.084          -0.00043086   -0.00037462   -0.00049561
0.126           -0.0006456   -0.00056096   -0.00074295
0.168          -0.00085986   -0.00074659   -0.00098996
0.21            -0.0010736   -0.00093146    -0.0012366
0.252           -0.0012868    -0.0011155     -0.001483
0.294           -0.0014994    -0.0012987    -0.0017289
0.336           -0.0017114    -0.0014809    -0.0019745
0.378           -0.0019228    -0.0016621    -0.0022197
0.42            -0.0021335    -0.0018422    -0.0024645
0.462           -0.0023434    -0.0020211    -0.0027089
0.504           -0.0025526    -0.0021987    -0.0029528
0.546            -0.002761     -0.002375    -0.0031962
0.588           -0.0029686    -0.0025498    -0.0034392
0.63            -0.0031752     -0.002723    -0.0036816
0.672           -0.0033809    -0.0028946    -0.0039236
0.714           -0.0035856    -0.0030644     -0.004165
0.756           -0.0037892    -0.0032322    -0.0044058
0.798           -0.0039916     -0.003398     -0.004646
0.84             -0.004193    -0.0035618    -0.0048856
0.882            -0.004393     -0.003723    -0.0051245
0.924           -0.0045916    -0.0038816    -0.0053628
0.966           -0.0047887    -0.0040376    -0.0056003
1.008           -0.0049844    -0.0041905    -0.0058371
1.05            -0.0051784    -0.0043405    -0.0060731
1.092           -0.0053707    -0.0044872    -0.0063082
1.134            -0.005561    -0.0046306    -0.0065425
1.176           -0.0057495    -0.0047705    -0.0067758
1.218           -0.0059361    -0.0049067    -0.0070081
1.26            -0.0061205     -0.005039    -0.0072395
1.302           -0.0063026    -0.0051672    -0.0074699
1.344           -0.0064824     -0.005291    -0.0076991
1.386           -0.0066596      -0.00541    -0.0079272
1.428            -0.006834    -0.0055228     -0.008154
1.47            -0.0070051    -0.0056263    -0.0083795
1.512           -0.0071711    -0.0057152    -0.0086034
1.554           -0.0073275    -0.0057842    -0.0088245
1.596           -0.0074665    -0.0058309    -0.0090386
1.638            -0.007582    -0.0058555    -0.0092368
1.68            -0.0076718    -0.0058599     -0.009411
1.722           -0.0077367    -0.0058464    -0.0095574
1.764           -0.0077798    -0.0058177     -0.009678
1.806           -0.0078041    -0.0057759    -0.0097758
1.848           -0.0078121    -0.0057228    -0.0098543
1.89            -0.0078059    -0.0056597    -0.0099162
1.932           -0.0077873    -0.0055877     -0.009964
1.974           -0.0077576    -0.0055078     -0.010001
2.016           -0.0077179    -0.0054204     -0.010025
2.058           -0.0076692    -0.0053261      -0.01004
2.1             -0.0076122    -0.0052251     -0.010047
2.142           -0.0075475    -0.0051172     -0.010046
2.184           -0.0074757    -0.0050033     -0.010038
2.226           -0.0073974    -0.0048819     -0.010023
2.268           -0.0073131    -0.0047537     -0.010002
2.31            -0.0072231    -0.0046181    -0.0099747
2.352           -0.0071284    -0.0044771    -0.0099417
2.394           -0.0070282    -0.0043296    -0.0099031
2.436           -0.0069234    -0.0041774    -0.0098597
2.478           -0.0068143    -0.0040193    -0.0098107
2.52            -0.0067012    -0.0038563    -0.0097564
[GND Clamp]
| voltage     I(typ)        I(min)        I(max)
-1.26            -0.050009     -0.062636     -0.042318
-1.218           -0.043639     -0.056317     -0.035866
-1.176           -0.037412     -0.050116     -0.029595
-1.134           -0.031373     -0.044033     -0.023579
-1.092           -0.025578     -0.038126     -0.017868
-1.05            -0.020065     -0.032412     -0.012628
-1.008           -0.014954     -0.026963     -0.008099
-0.966           -0.010393     -0.021777    -0.0046576
-0.924           -0.006592     -0.016951    -0.0026564
-0.882          -0.0037984     -0.012575    -0.0018533
-0.84           -0.0021375    -0.0087663    -0.0015373
-0.798          -0.0013785    -0.0056729    -0.0013291
-0.756          -0.0010399    -0.0033872    -0.0011417
-0.714         -0.00083998    -0.0019114   -0.00096315
-0.672         -0.00068114    -0.0010874    -0.0007945
-0.63          -0.00053915   -0.00066612   -0.00063523
-0.588         -0.00041005   -0.00044167   -0.00048799
-0.546         -0.00029494   -0.00030215   -0.00035526
-0.504         -0.00019635   -0.00020183   -0.00024005
-0.462         -0.00011719   -0.00012566   -0.00014576
-0.42           -5.981e-05   -6.9816e-05   -7.5539e-05
-0.378          -2.494e-05   -3.3494e-05   -3.1348e-05
-0.336         -8.2573e-06   -1.3564e-05   -9.6633e-06
-0.294         -2.3005e-06   -4.7735e-06    -2.275e-06
-0.252         -5.9075e-07   -1.5548e-06   -4.6778e-07
-0.21          -1.4798e-07   -4.9763e-07   -9.2459e-08
-0.168         -3.7701e-08   -1.6701e-07   -1.8607e-08
-0.126         -1.0668e-08    -6.556e-08   -4.3375e-09
-0.084         -4.0642e-09   -3.4417e-08   -1.5806e-09
-0.042         -2.4054e-09   -2.4491e-08   -1.0189e-09
0              -1.9292e-09   -2.0891e-08   -8.7197e-10
0.042          -1.7486e-09   -1.9266e-08   -8.0776e-10
0.084          -1.6405e-09   -1.8236e-08   -7.6062e-10
0.126          -1.5492e-09   -1.7428e-08   -7.1892e-10
0.168          -1.4643e-09    -1.663e-08   -6.7924e-10
0.21           -1.3821e-09   -1.5857e-08   -6.4128e-10
0.252          -1.3023e-09   -1.5098e-08   -6.0489e-10
0.294          -1.2249e-09   -1.4352e-08   -5.6997e-10
0.336          -1.1496e-09    -1.362e-08   -5.3644e-10
0.378          -1.0769e-09   -1.2899e-08    -5.044e-10
0.42           -1.0061e-09    -1.219e-08   -4.7348e-10
0.462          -9.3745e-10   -1.1494e-08    -4.438e-10
0.504          -8.7088e-10   -1.0809e-08   -4.1528e-10
0.546          -8.0631e-10   -1.0135e-08   -3.8785e-10
0.588          -7.4366e-10   -9.4718e-09   -3.6146e-10
0.63           -6.8285e-10   -8.8194e-09   -3.3603e-10
0.672           -6.238e-10   -8.1767e-09   -3.1149e-10
0.714          -5.6641e-10   -7.5432e-09    -2.878e-10
0.756          -5.1059e-10   -6.9177e-09   -2.6487e-10
0.798          -4.5623e-10   -6.2988e-09   -2.4263e-10
0.84           -4.0322e-10   -5.6843e-09   -2.2102e-10
0.882          -3.5142e-10   -5.0705e-09   -1.9996e-10
0.924          -3.0059e-10     -4.45e-09   -1.7936e-10
0.966          -2.5037e-10    -3.806e-09   -1.5913e-10
1.008               -2e-10   -3.0921e-09   -1.3915e-10
1.05           -1.4756e-10     -2.21e-09   -1.1924e-10
1.092          -8.6865e-11   -5.1178e-10   -9.9025e-11
1.134           6.7311e-12    3.7666e-09   -7.7523e-11
1.176           2.4757e-10    1.5713e-08   -5.1097e-11
1.218           1.0991e-09    4.9856e-08   -1.3483e-12
1.26            4.1612e-09    1.5128e-07    1.6928e-10
1.302            1.633e-08    4.6782e-07    9.3601e-10
1.344           6.4457e-08    1.4281e-06    4.5092e-09
1.386             2.53e-07    4.2448e-06    2.1661e-08
1.428           9.7896e-07    1.1907e-05    1.0345e-07
1.47            3.6689e-06    2.9966e-05    4.8803e-07
1.512           1.2672e-05    6.4802e-05    2.2438e-06
1.554           3.6864e-05    0.00011991    9.5664e-06
1.596           8.5028e-05    0.00019501    3.3458e-05
1.638            0.0001592    0.00028815     8.657e-05
1.68            0.00025623    0.00039808    0.00017148
1.722            0.0003722    0.00052798    0.00028382
1.764           0.00050295    0.00069241    0.00041718
1.806           0.00064567    0.00094063    0.00056704
1.848           0.00079841     0.0014045    0.00073006
1.89             0.0009606     0.0023385    0.00090375
1.932            0.0011362       0.00401     0.0010854
1.974            0.0013482     0.0064772     0.0012754
2.016            0.0016962     0.0095938     0.0014717
2.058            0.0024948      0.013176     0.0016745
2.1               0.004223      0.017083     0.0018929
2.142            0.0070025      0.021222     0.0021884
2.184             0.010508      0.025518      0.002894
2.226             0.014465      0.029957     0.0047136
2.268             0.018708      0.034495     0.0077738
2.31              0.023125      0.039112        0.0116
2.352             0.027698      0.043794      0.015846
2.394             0.032368       0.04853      0.020324
2.436             0.037113      0.053312      0.024974
2.478             0.041916      0.058134      0.029734
2.52              0.046768      0.062991      0.034572
[Ramp]
R_load = 50
dV/dt_r            0.143/28p      0.1185/44p      0.1699/20p
dV/dt_f            0.144/38p      0.1158/66p      0.1674/24p
[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time        V(typ)        V(min)        V(max)
0p              1.5538e-08    1.7846e-07      1.27e-08
25p             1.5538e-08    1.7846e-07      1.27e-08
50p             1.5538e-08   -7.6381e-07      1.27e-08
75p              2.484e-06    5.2023e-06    7.9288e-07
100p           -3.9814e-06   -3.2225e-06   -5.2522e-06
125p           -1.1376e-05   -1.0444e-05   -1.0613e-05
150p            1.6977e-06   -4.9855e-06    0.00016985
175p            0.00021425     1.315e-05    0.00043469
200p            0.00036955    0.00014117     -0.010691
225p            -0.0028486    0.00027161    -0.0077918
250p              -0.02596    8.6328e-05       0.19281
275p              0.015735    -0.0029435       0.27226
300p                0.1467     -0.017951       0.28076
325p               0.21932    -0.0091826       0.28249
350p               0.23333      0.032406       0.28289
375p               0.23682       0.10684       0.28299
400p               0.23784       0.16202       0.28302
425p               0.23816       0.18437       0.28304
450p               0.23826       0.19215       0.28305
475p                0.2383       0.19517       0.28306
500p               0.23832       0.19642       0.28307
525p               0.23834       0.19696       0.28307
550p               0.23835        0.1972       0.28308
575p               0.23835       0.19731       0.28308
600p               0.23836       0.19736       0.28308
625p               0.23837       0.19739       0.28308
650p               0.23837       0.19741       0.28309
675p               0.23838       0.19743       0.28309
700p               0.23838       0.19744       0.28309
725p               0.23838       0.19745       0.28309
750p               0.23839       0.19746       0.28309
775p               0.23839       0.19746       0.28309
800p               0.23839       0.19747       0.28309
825p               0.23839       0.19747       0.28309
850p               0.23839       0.19748       0.28309
875p               0.23839       0.19748       0.28309
900p                0.2384       0.19749       0.28309
925p                0.2384       0.19749       0.28309
950p                0.2384       0.19749       0.28309
975p                0.2384        0.1975       0.28309
1000p               0.2384        0.1975       0.28309
1025p               0.2384        0.1975       0.28309
1050p               0.2384        0.1975       0.28309
1075p               0.2384       0.19751       0.28309
1100p               0.2384       0.19751       0.28309
1125p               0.2384       0.19751       0.28309
1150p               0.2384       0.19751       0.28309
1175p               0.2384       0.19751       0.28309
1200p               0.2384       0.19751       0.28309
1225p               0.2384       0.19751       0.28309
1250p               0.2384       0.19751       0.28309
1275p               0.2384       0.19751       0.28309
1300p               0.2384       0.19751       0.28309
1325p               0.2384       0.19751       0.28309
1350p               0.2384       0.19751       0.28309
1375p               0.2384       0.19751       0.28309
1400p               0.2384       0.19751       0.28309
1425p               0.2384       0.19752       0.28309
1450p               0.2384       0.19752       0.28309
1475p               0.2384       0.19752       0.28309
1500p               0.2384       0.19752       0.28309
[Rising Waveform]
R_fixture = 50
V_fixture = 1.2
V_fixture_min = 1.14
V_fixture_max = 1.26
| time        V(typ)        V(min)        V(max)
0p                 0.95996       0.94698       0.98106
25p                0.95996       0.94698       0.98106
50p                0.95996       0.94698       0.98106
75p                0.95996       0.94697       0.98106
100p               0.95993       0.94694       0.98104
125p               0.96006       0.94705       0.98118
150p               0.96022       0.94726       0.98112
175p               0.95958       0.94738       0.97825
200p                 0.956       0.94664        1.0102
225p               0.95998       0.94318        1.2138
250p                1.1259       0.93887        1.2526
275p                1.1774        0.9534        1.2583
300p                1.1939        1.0758        1.2596
325p                 1.198        1.1222        1.2599
350p                1.1994        1.1291          1.26
375p                1.1998        1.1353          1.26
400p                1.1999        1.1378          1.26
425p                   1.2         1.139          1.26
450p                   1.2        1.1396          1.26
475p                   1.2        1.1398          1.26
500p                   1.2        1.1399          1.26
525p                   1.2          1.14          1.26
550p                   1.2          1.14          1.26
575p                   1.2          1.14          1.26
600p                   1.2          1.14          1.26
625p                   1.2          1.14          1.26
650p                   1.2          1.14          1.26
675p                   1.2          1.14          1.26
700p                   1.2          1.14          1.26
725p                   1.2          1.14          1.26
750p                   1.2          1.14          1.26
775p                   1.2          1.14          1.26
800p                   1.2          1.14          1.26
825p                   1.2          1.14          1.26
850p                   1.2          1.14          1.26
875p                   1.2          1.14          1.26
900p                   1.2          1.14          1.26
925p                   1.2          1.14          1.26
950p                   1.2          1.14          1.26
975p                   1.2          1.14          1.26
1000p                  1.2          1.14          1.26
1025p                  1.2          1.14          1.26
1050p                  1.2          1.14          1.26
1075p                  1.2          1.14          1.26
1100p                  1.2          1.14          1.26
1125p                  1.2          1.14          1.26
1150p                  1.2          1.14          1.26
1175p                  1.2          1.14          1.26
1200p                  1.2          1.14          1.26
1225p                  1.2          1.14          1.26
1250p                  1.2          1.14          1.26
1275p                  1.2          1.14          1.26
1300p                  1.2          1.14          1.26
1325p                  1.2          1.14          1.26
1350p                  1.2          1.14          1.26
1375p                  1.2          1.14          1.26
1400p                  1.2          1.14          1.26
1425p                  1.2          1.14          1.26
1450p                  1.2          1.14          1.26
1475p                  1.2          1.14          1.26
1500p                  1.2          1.14          1.26
[Falling Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time        V(typ)        V(min)        V(max)
0p                  0.2384       0.19752       0.28309
25p                 0.2384       0.19752       0.28309
50p                 0.2384       0.19752       0.28309
75p                 0.2384       0.19751       0.28309
100p               0.23842       0.19754       0.28311
125p               0.23832       0.19747         0.283
150p               0.23824       0.19734       0.28297
175p               0.23853       0.19733       0.28446
200p               0.24013       0.19776       0.27792
225p               0.24082        0.1992      0.067113
250p               0.13691       0.20103     0.0033445
275p              0.025085       0.19597    0.00080606
300p             0.0030653       0.11531    0.00024692
325p            0.00095979      0.029066    7.7872e-05
350p            0.00039343      0.007212    2.6132e-05
375p            0.00016698     0.0020933    9.6611e-06
400p            7.2113e-05    0.00094062    3.9909e-06
425p            3.1964e-05     0.0004783     1.828e-06
450p            1.4686e-05    0.00025014    9.1269e-07
475p            7.0456e-06    0.00013208     4.892e-07
500p            3.5409e-06    7.0357e-05    2.8031e-07
525p            1.8662e-06    3.8012e-05    1.7206e-07
550p            1.0308e-06    2.0935e-05    1.1259e-07
575p            5.9751e-07    1.1821e-05    7.8224e-08
600p            3.6413e-07    6.8712e-06    5.8068e-08
625p            2.3363e-07    4.1296e-06    4.5717e-08
650p            1.5806e-07     2.574e-06    3.7285e-08
675p            1.1311e-07    1.6702e-06    3.1286e-08
700p            8.5416e-08    1.1315e-06     2.717e-08
725p            6.7452e-08    8.0293e-07    2.4192e-08
750p            5.5328e-08     5.977e-07    2.1814e-08
775p            4.6991e-08    4.6683e-07    1.9952e-08
800p            4.1002e-08    3.8163e-07    1.8528e-08
825p            3.6418e-08    3.2511e-07    1.7372e-08
850p            3.2833e-08    2.8687e-07    1.6458e-08
875p            3.0033e-08    2.6052e-07    1.5777e-08
900p            2.7776e-08    2.4199e-07    1.5188e-08
925p            2.5892e-08     2.287e-07    1.4649e-08
950p            2.4324e-08    2.1896e-07    1.4274e-08
975p            2.3017e-08    2.1168e-07     1.404e-08
1000p           2.1907e-08    2.0611e-07    1.3784e-08
1025p           2.0972e-08    2.0177e-07    1.3508e-08
1050p           2.0189e-08    1.9831e-07    1.3354e-08
1075p           1.9511e-08    1.9551e-07    1.3294e-08
1100p           1.8918e-08     1.932e-07    1.3179e-08
1125p           1.8429e-08    1.9128e-07    1.3028e-08
1150p           1.8027e-08    1.8965e-07    1.2967e-08
1175p           1.7665e-08    1.8827e-07    1.2969e-08
1200p            1.734e-08    1.8708e-07    1.2916e-08
1225p           1.7082e-08    1.8605e-07    1.2829e-08
1250p           1.6875e-08    1.8515e-07    1.2806e-08
1275p            1.668e-08    1.8436e-07    1.2825e-08
1300p           1.6499e-08    1.8368e-07    1.2799e-08
1325p           1.6362e-08    1.8307e-07    1.2748e-08
1350p           1.6258e-08    1.8254e-07     1.274e-08
1375p           1.6152e-08    1.8208e-07    1.2759e-08
1400p            1.605e-08    1.8166e-07    1.2747e-08
1425p           1.5978e-08     1.813e-07    1.2717e-08
1450p           1.5926e-08    1.8097e-07    1.2714e-08
1475p           1.5868e-08    1.8069e-07    1.2729e-08
1500p           1.5811e-08    1.8044e-07    1.2722e-08
[Falling Waveform]
R_fixture = 50
V_fixture = 1.2
V_fixture_min = 1.14
V_fixture_max = 1.26
| time        V(typ)        V(min)        V(max)
0p                     1.2          1.14          1.26
25p                    1.2          1.14          1.26
50p                    1.2          1.14          1.26
75p                    1.2          1.14          1.26
100p                   1.2          1.14          1.26
125p                   1.2          1.14          1.26
150p                   1.2          1.14        1.2598
175p                1.1997          1.14        1.2596
200p                1.1996        1.1398        1.2715
225p                1.2041        1.1397        1.2823
250p                1.2249        1.1401        1.1158
275p                 1.204        1.1443        1.0023
300p                1.1117        1.1555       0.98607
325p                1.0195         1.157       0.98263
350p                0.9784        1.1237       0.98161
375p               0.96684        1.0718       0.98127
400p               0.96288        1.0215       0.98115
425p               0.96129       0.98658        0.9811
450p               0.96059       0.96715       0.98108
475p               0.96027       0.95751       0.98107
500p               0.96011       0.95269       0.98106
525p               0.96004       0.95017       0.98106
550p                  0.96        0.9488       0.98106
575p               0.95998       0.94804       0.98106
600p               0.95997       0.94761       0.98106
625p               0.95996       0.94736       0.98106
650p               0.95996       0.94721       0.98106
675p               0.95996       0.94712       0.98106
700p               0.95996       0.94707       0.98106
725p               0.95996       0.94703       0.98106
750p               0.95996       0.94701       0.98106
775p               0.95996         0.947       0.98106
800p               0.95996       0.94699       0.98106
825p               0.95996       0.94699       0.98106
850p               0.95996       0.94698       0.98106
875p               0.95996       0.94698       0.98106
900p               0.95996       0.94698       0.98106
925p               0.95996       0.94698       0.98106
950p               0.95996       0.94698       0.98106
975p               0.95996       0.94698       0.98106
1000p              0.95996       0.94698       0.98106
1025p              0.95996       0.94698       0.98106
1050p              0.95996       0.94698       0.98106
1075p              0.95996       0.94698       0.98106
1100p              0.95996       0.94698       0.98106
1125p              0.95996       0.94698       0.98106
1150p              0.95996       0.94698       0.98106
1175p              0.95996       0.94698       0.98106
1200p              0.95996       0.94698       0.98106
1225p              0.95996       0.94698       0.98106
1250p              0.95996       0.94698       0.98106
1275p              0.95996       0.94698       0.98106
1300p              0.95996       0.94698       0.98106
1325p              0.95996       0.94698       0.98106
1350p              0.95996       0.94698       0.98106
1375p              0.95996       0.94698       0.98106
1400p              0.95996       0.94698       0.98106
1425p              0.95996       0.94698       0.98106
1450p              0.95996       0.94698       0.98106
1475p              0.95996       0.94698       0.98106
1500p              0.95996       0.94698       0.98106

[Model]  tram_line_rx
Model_type   Input
Vinl = 0.592
Vinh = 0.5957
C_comp          1.6108e-13    1.4033e-13    2.4051e-13
|
[Voltage Range]           1.2          1.14          1.26
[Temperature Range]            25           125           -40
| the tia's input termination and the ESD diodes, in one table
[GND Clamp]
| voltage     I(typ)        I(min)        I(max)
-1.26            -0.055589     -0.067478     -0.048501
-1.218           -0.049261     -0.061215     -0.042105
-1.176           -0.043076     -0.055065     -0.035887
-1.134           -0.037077     -0.049029     -0.029923
-1.092           -0.031319     -0.043162     -0.024262
-1.05            -0.025843     -0.037483     -0.019069
-1.008           -0.020765     -0.032064     -0.014584
-0.966           -0.016234     -0.026903     -0.011184
-0.924            -0.01246     -0.022097    -0.0092201
-0.882          -0.0096902     -0.017737    -0.0084504
-0.84           -0.0080487     -0.013939    -0.0081633
-0.798          -0.0073044     -0.010851    -0.0079786
-0.756          -0.0069747    -0.0085665    -0.0078086
-0.714          -0.0067771    -0.0070854    -0.0076406
-0.672          -0.0066128    -0.0062494     -0.007473
-0.63           -0.0064558    -0.0058081    -0.0073052
-0.588          -0.0063003    -0.0055543    -0.0071374
-0.546          -0.0061451     -0.005374    -0.0069695
-0.504          -0.0059899    -0.0052195    -0.0068015
-0.462          -0.0058345    -0.0050732    -0.0066334
-0.42           -0.0056791    -0.0049295    -0.0064652
-0.378          -0.0055234    -0.0047864    -0.0062968
-0.336          -0.0053676    -0.0046434    -0.0061284
-0.294          -0.0052116    -0.0045002    -0.0059598
-0.252          -0.0050554    -0.0043567     -0.005791
-0.21           -0.0048989    -0.0042129    -0.0056221
-0.168          -0.0047421    -0.0040688     -0.005453
-0.126          -0.0045851    -0.0039243    -0.0052836
-0.084          -0.0044276    -0.0037793     -0.005114
-0.042          -0.0042698    -0.0036337    -0.0049442
0               -0.0041115    -0.0034875     -0.004774
0.042           -0.0039526    -0.0033405    -0.0046035
0.084            -0.003793    -0.0031926    -0.0044326
0.126           -0.0036327    -0.0030436    -0.0042611
0.168           -0.0034714    -0.0028931    -0.0040892
0.21            -0.0033088    -0.0027404    -0.0039165
0.252           -0.0031443     -0.002584    -0.0037428
0.294           -0.0029764    -0.0024208    -0.0035669
0.336           -0.0028005    -0.0022417    -0.0033847
0.378           -0.0026046    -0.0020369     -0.003186
0.42            -0.0023786    -0.0017867    -0.0029658
0.462           -0.0020951    -0.0014499    -0.0027081
0.504           -0.0016906    -0.0009687    -0.0023812
0.546           -0.0010401   -0.00034256    -0.0018988
0.588          -0.00013709    0.00035679    -0.0010454
0.63            0.00085032     0.0010543    0.00021339
0.672            0.0017015     0.0016207     0.0014772
0.714            0.0021927     0.0019837     0.0022489
0.756            0.0024905     0.0022367      0.002642
0.798            0.0027227     0.0024434     0.0029217
0.84             0.0029261     0.0026271     0.0031581
0.882            0.0031135     0.0027974     0.0033719
0.924            0.0032912     0.0029597     0.0035723
0.966            0.0034624     0.0031167     0.0037637
1.008            0.0036294     0.0032702     0.0039488
1.05             0.0037935     0.0034214     0.0041291
1.092            0.0039559     0.0035711     0.0043059
1.134            0.0041172     0.0037197     0.0044804
1.176            0.0042777     0.0038675     0.0046536
1.218            0.0044376     0.0040147      0.004826
1.26              0.004597     0.0041613     0.0049979
1.302            0.0047561     0.0043075     0.0051694
1.344            0.0049147     0.0044532     0.0053406
1.386            0.0050731     0.0045987     0.0055115
1.428            0.0052313     0.0047439     0.0056822
1.47             0.0053892     0.0048888     0.0058527
1.512            0.0055469     0.0050335      0.006023
1.554            0.0057044     0.0051781     0.0061931
1.596            0.0058618     0.0053227     0.0063631
1.638             0.006019      0.005468      0.006533
1.68             0.0061761     0.0056154     0.0067027
1.722            0.0063331     0.0057704     0.0068724
1.764            0.0064899     0.0059502     0.0070419
1.806            0.0066468     0.0062054     0.0072113
1.848            0.0068038     0.0066692     0.0073806
1.89             0.0069622     0.0075972     0.0075499
1.932            0.0071271     0.0092575     0.0077191
1.974            0.0073225      0.011709     0.0078882
2.016            0.0076491      0.014805     0.0080574
2.058            0.0084219      0.018364     0.0082276
2.1                0.01012      0.022243     0.0084083
2.142             0.012867      0.026352     0.0086624
2.184             0.016337      0.030614      0.009323
2.226             0.020255      0.035016      0.011094
2.268             0.024456      0.039513      0.014103
2.31              0.028831      0.044086      0.017876
2.352             0.033359      0.048721      0.022065
2.394             0.037982      0.053406      0.026486
2.436             0.042678      0.058134      0.031075
2.478             0.047432      0.062899      0.035773
2.52              0.052232      0.067695      0.040547
[Algorithmic Model]
Executable Linux_gcc_64 tram_line_rx.so tram_line_rx.ami
[End Algorithmic Model]

[End]
