[IBIS Ver]   5.0
[File Name]  tram_line.ibs
[File Rev]   1.0
[Source]     tram-line model bench, typ, slow and fast corners
[Notes]      Die models of one tram-line data bit, transmit and receive, at the die pad.
             Pad metal (98 fF in the project's channel model) and the bump belong to
             the interposer's own netlist. min is the slow corner (ss, 125 C) and
             max the fast corner (ff, -40 C), each on its own receive-die supply.
             Written by python3 -m model.views.
             Simulated on the extracted front end and the other cells' schematics.
[Disclaimer] Models from simulation, not from silicon.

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
C_comp           1.374e-13    1.4706e-13    1.3203e-13
|
[Voltage Range]           1.2          1.14          1.26
[Temperature Range]            25           125           -40
[Pulldown]
| voltage     I(typ)        I(min)        I(max)
-1.26           -0.0031658    -0.0027901    -0.0034397
-1.218          -0.0031424    -0.0027706    -0.0034151
-1.176          -0.0031178    -0.0027496    -0.0033892
-1.134          -0.0030918     -0.002727    -0.0033616
-1.092          -0.0030642    -0.0027027    -0.0033326
-1.05           -0.0030352    -0.0026766    -0.0033017
-1.008          -0.0030042    -0.0026484    -0.0032689
-0.966          -0.0029713    -0.0026185    -0.0032338
-0.924           -0.002936    -0.0025863    -0.0031963
-0.882          -0.0028981    -0.0025517    -0.0031559
-0.84           -0.0028573    -0.0025143    -0.0031123
-0.798          -0.0028128    -0.0024738     -0.003065
-0.756          -0.0027644    -0.0024297    -0.0030134
-0.714          -0.0027112    -0.0023814    -0.0029573
-0.672          -0.0026523    -0.0023281    -0.0028948
-0.63           -0.0025864    -0.0022688    -0.0028241
-0.588          -0.0025121    -0.0022023    -0.0027454
-0.546          -0.0024272    -0.0021269    -0.0026556
-0.504          -0.0023289    -0.0020403     -0.002552
-0.462          -0.0022135    -0.0019398    -0.0024304
-0.42           -0.0020765    -0.0018219    -0.0022859
-0.378          -0.0019132     -0.001683    -0.0021124
-0.336          -0.0017245    -0.0015225    -0.0019084
-0.294          -0.0015179    -0.0013447    -0.0016812
-0.252          -0.0013036    -0.0011572    -0.0014437
-0.21           -0.0010868   -0.00096566    -0.0012036
-0.168         -0.00086946   -0.00077277   -0.00096283
-0.126         -0.00065201   -0.00057952   -0.00072205
-0.084         -0.00043459   -0.00038624    -0.0004813
-0.042         -0.00021725   -0.00019304   -0.00024061
0               3.3361e-09    3.5948e-08      1.36e-09
0.042           0.00021716    0.00019297    0.00024054
0.084           0.00043422    0.00038575    0.00048102
0.126           0.00065118    0.00057835     0.0007214
0.168           0.00086802    0.00077078    0.00096169
0.21             0.0010847    0.00096299     0.0012019
0.252            0.0013013      0.001155      0.001442
0.294            0.0015178     0.0013467      0.001682
0.336            0.0017341     0.0015382     0.0019219
0.378            0.0019502     0.0017294     0.0021617
0.42             0.0021662     0.0019203     0.0024014
0.462             0.002382     0.0021109      0.002641
0.504            0.0025976     0.0023012     0.0028805
0.546            0.0028131     0.0024911     0.0031198
0.588            0.0030284     0.0026806      0.003359
0.63             0.0032434     0.0028697      0.003598
0.672            0.0034582     0.0030583      0.003837
0.714            0.0036729     0.0032465     0.0040757
0.756            0.0038872     0.0034342     0.0043144
0.798            0.0041013     0.0036213     0.0045528
0.84             0.0043152     0.0038079     0.0047911
0.882            0.0045288     0.0039938     0.0050292
0.924            0.0047421     0.0041791     0.0052672
0.966            0.0049551     0.0043637     0.0055049
1.008            0.0051678     0.0045475     0.0057425
1.05             0.0053801     0.0047305     0.0059799
1.092            0.0055921     0.0049127     0.0062171
1.134            0.0058037     0.0050939      0.006454
1.176             0.006015     0.0052741     0.0066908
1.218            0.0062258     0.0054533     0.0069273
1.26             0.0064363     0.0056311     0.0071636
1.302            0.0066462     0.0058073     0.0073997
1.344            0.0068557      0.005981     0.0076354
1.386            0.0070644     0.0061498     0.0078709
1.428            0.0072715     0.0063087     0.0081061
1.47             0.0074745     0.0064498     0.0083403
1.512             0.007666      0.006567     0.0085717
1.554            0.0078341     0.0066597     0.0087929
1.596            0.0079715     0.0067309     0.0089882
1.638            0.0080811     0.0067846     0.0091461
1.68             0.0081689     0.0068239     0.0092705
1.722            0.0082402     0.0068511     0.0093697
1.764            0.0082991      0.006868     0.0094513
1.806            0.0083482     0.0068759     0.0095198
1.848            0.0083901     0.0068755     0.0095786
1.89             0.0084243     0.0068674     0.0096293
1.932            0.0084521     0.0068521     0.0096728
1.974            0.0084755     0.0068298     0.0097107
2.016            0.0084944     0.0068006     0.0097439
2.058            0.0085092     0.0067648     0.0097729
2.1              0.0085201     0.0067224     0.0097979
2.142            0.0085274     0.0066734     0.0098199
2.184            0.0085313     0.0066185      0.009839
2.226            0.0085319     0.0065567     0.0098553
2.268            0.0085294     0.0064886     0.0098691
2.31             0.0085241     0.0064145     0.0098806
2.352            0.0085154     0.0063345     0.0098898
2.394            0.0085036     0.0062489     0.0098972
2.436            0.0084889     0.0061579     0.0099024
2.478             0.008471     0.0060617     0.0099057
2.52             0.0084501     0.0059607     0.0099071
[Pullup]
| vdd-voltage I(typ)        I(min)        I(max)
-1.26            0.0027995     0.0024645     0.0030672
-1.218           0.0027819     0.0024503     0.0030469
-1.176           0.0027632     0.0024349     0.0030255
-1.134           0.0027435     0.0024184     0.0030028
-1.092           0.0027224     0.0024005     0.0029788
-1.05            0.0026999     0.0023813     0.0029535
-1.008            0.002676     0.0023605     0.0029266
-0.966           0.0026505      0.002338      0.002898
-0.924           0.0026231     0.0023138     0.0028674
-0.882           0.0025936     0.0022876     0.0028348
-0.84            0.0025617     0.0022591     0.0027997
-0.798            0.002527     0.0022279     0.0027622
-0.756           0.0024892     0.0021937     0.0027212
-0.714           0.0024479     0.0021561     0.0026765
-0.672           0.0024025     0.0021144     0.0026276
-0.63            0.0023514     0.0020679     0.0025737
-0.588           0.0022937     0.0020155      0.002513
-0.546           0.0022287      0.001956     0.0024447
-0.504           0.0021536     0.0018876     0.0023671
-0.462           0.0020655     0.0018079     0.0022767
-0.42              0.00196     0.0017136     0.0021692
-0.378           0.0018305     0.0016002      0.002037
-0.336           0.0016716     0.0014645     0.0018716
-0.294           0.0014846     0.0013064     0.0016692
-0.252           0.0012801     0.0011312     0.0014412
-0.21            0.0010688    0.00094684     0.0012035
-0.168           0.0008554    0.00075869     0.0009632
-0.126          0.00064153    0.00056926     0.0007224
-0.084          0.00042761    0.00037948    0.00048155
-0.042          0.00021376    0.00018969    0.00024074
0              -9.7489e-10   -8.1236e-09   -1.5104e-10
0.042          -0.00021365   -0.00018956   -0.00024067
0.084          -0.00042719   -0.00037895   -0.00048127
0.126          -0.00064061   -0.00056818    -0.0007218
0.168          -0.00085392   -0.00075722   -0.00096225
0.21            -0.0010671   -0.00094608    -0.0012026
0.252           -0.0012801    -0.0011347    -0.0014429
0.294           -0.0014931    -0.0013232    -0.0016831
0.336           -0.0017059    -0.0015114    -0.0019232
0.378           -0.0019185    -0.0016995    -0.0021633
0.42             -0.002131    -0.0018873    -0.0024032
0.462           -0.0023433    -0.0020748    -0.0026431
0.504           -0.0025555    -0.0022621    -0.0028828
0.546           -0.0027676    -0.0024491    -0.0031225
0.588           -0.0029795    -0.0026359    -0.0033621
0.63            -0.0031912    -0.0028224    -0.0036016
0.672           -0.0034027    -0.0030085     -0.003841
0.714            -0.003614    -0.0031944    -0.0040802
0.756           -0.0038252    -0.0033799    -0.0043194
0.798           -0.0040362    -0.0035651    -0.0045585
0.84             -0.004247      -0.00375    -0.0047974
0.882           -0.0044576    -0.0039345    -0.0050363
0.924            -0.004668    -0.0041186     -0.005275
0.966           -0.0048781    -0.0043023    -0.0055136
1.008            -0.005088    -0.0044855    -0.0057521
1.05            -0.0052977    -0.0046684    -0.0059905
1.092           -0.0055072    -0.0048507    -0.0062288
1.134           -0.0057164    -0.0050326    -0.0064669
1.176           -0.0059253     -0.005214    -0.0067049
1.218            -0.006134    -0.0053948    -0.0069427
1.26            -0.0063425    -0.0055751    -0.0071805
1.302           -0.0065506    -0.0057546    -0.0074181
1.344           -0.0067584    -0.0059332    -0.0076555
1.386           -0.0069659    -0.0061099    -0.0078928
1.428           -0.0071727    -0.0062824    -0.0081299
1.47             -0.007378    -0.0064452    -0.0083667
1.512           -0.0075788     -0.006591    -0.0086028
1.554           -0.0077673    -0.0067147     -0.008836
1.596           -0.0079336    -0.0068166    -0.0090586
1.638            -0.008073    -0.0068997    -0.0092579
1.68            -0.0081878    -0.0069673    -0.0094265
1.722            -0.008282    -0.0070223    -0.0095658
1.764           -0.0083604     -0.007067    -0.0096819
1.806           -0.0084263    -0.0071033      -0.00978
1.848            -0.008482    -0.0071325    -0.0098639
1.89            -0.0085296    -0.0071554    -0.0099365
1.932           -0.0085703    -0.0071729     -0.010001
1.974           -0.0086052    -0.0071855     -0.010057
2.016           -0.0086351    -0.0071936     -0.010106
2.058           -0.0086608    -0.0071976     -0.010151
2.1             -0.0086826    -0.0071978     -0.010191
2.142           -0.0087009    -0.0071941     -0.010227
2.184           -0.0087161    -0.0071873     -0.010259
2.226           -0.0087286    -0.0071767     -0.010289
2.268           -0.0087384    -0.0071626     -0.010316
2.31            -0.0087458    -0.0071451      -0.01034
2.352           -0.0087512    -0.0071242     -0.010362
2.394           -0.0087542    -0.0070998     -0.010382
2.436           -0.0087552     -0.007072       -0.0104
2.478           -0.0087542    -0.0070405     -0.010416
2.52            -0.0087513     -0.007005     -0.010431
[GND Clamp]
| voltage     I(typ)        I(min)        I(max)
-1.26            -0.050188     -0.062731     -0.042483
-1.218            -0.04382     -0.056434     -0.036037
-1.176           -0.037596     -0.050249     -0.029771
-1.134           -0.031558     -0.044197      -0.02376
-1.092           -0.025765     -0.038302     -0.018053
-1.05            -0.020253     -0.032597     -0.012817
-1.008           -0.015143     -0.027153    -0.0082904
-0.966           -0.010581      -0.02197     -0.004851
-0.924          -0.0067786     -0.017143    -0.0028507
-0.882           -0.003983     -0.012765    -0.0020473
-0.84           -0.0023188    -0.0089519    -0.0017297
-0.798          -0.0015554    -0.0058524    -0.0015185
-0.756          -0.0012107    -0.0035591    -0.0013261
-0.714           -0.001003    -0.0020739    -0.0011405
-0.672         -0.00083422    -0.0012389   -0.00096165
-0.63          -0.00067992   -0.00080472     -0.000791
-0.588         -0.00053574   -0.00056526   -0.00062842
-0.546         -0.00040254   -0.00040849   -0.00047687
-0.504         -0.00028287   -0.00028871   -0.00033929
-0.462         -0.00018036   -0.00019139   -0.00021963
-0.42          -9.9437e-05   -0.00011412   -0.00012296
-0.378         -4.4793e-05   -5.8815e-05   -5.5354e-05
-0.336         -1.5761e-05   -2.5333e-05   -1.8301e-05
-0.294         -4.5316e-06   -9.2692e-06    -4.478e-06
-0.252         -1.1764e-06   -3.0718e-06   -9.3213e-07
-0.21          -2.9545e-07   -9.8799e-07   -1.8469e-07
-0.168           -7.52e-08   -3.3094e-07   -3.7122e-08
-0.126         -2.1163e-08   -1.2892e-07   -8.5941e-09
-0.084         -7.9645e-09   -6.6949e-08   -3.0851e-09
-0.042         -4.6546e-09   -4.7264e-08   -1.9658e-09
0              -3.7088e-09   -4.0173e-08   -1.6757e-09
0.042          -3.3541e-09   -3.7004e-08    -1.551e-09
0.084          -3.1436e-09   -3.5011e-08   -1.4597e-09
0.126          -2.9668e-09   -3.3408e-08   -1.3794e-09
0.168          -2.8023e-09   -3.1861e-08   -1.3029e-09
0.21           -2.6431e-09   -3.0363e-08   -1.2297e-09
0.252          -2.4884e-09   -2.8893e-08   -1.1596e-09
0.294          -2.3382e-09   -2.7448e-08   -1.0922e-09
0.336          -2.1923e-09    -2.603e-08   -1.0275e-09
0.378          -2.0512e-09   -2.4633e-08   -9.6569e-10
0.42           -1.9138e-09   -2.3259e-08   -9.0601e-10
0.462          -1.7805e-09   -2.1908e-08   -8.4872e-10
0.504          -1.6513e-09    -2.058e-08   -7.9365e-10
0.546          -1.5259e-09   -1.9274e-08   -7.4067e-10
0.588          -1.4042e-09   -1.7989e-08   -6.8967e-10
0.63            -1.286e-09   -1.6724e-08   -6.4051e-10
0.672          -1.1712e-09   -1.5478e-08   -5.9308e-10
0.714          -1.0596e-09   -1.4249e-08   -5.4724e-10
0.756          -9.5105e-10   -1.3036e-08   -5.0286e-10
0.798           -8.453e-10   -1.1836e-08   -4.5981e-10
0.84           -7.4214e-10   -1.0645e-08   -4.1793e-10
0.882          -6.4131e-10   -9.4549e-09   -3.7711e-10
0.924          -5.4234e-10   -8.2521e-09   -3.3715e-10
0.966          -4.4453e-10   -7.0041e-09   -2.9787e-10
1.008          -3.4643e-10   -5.6217e-09   -2.5904e-10
1.05           -2.4434e-10   -3.8692e-09    -2.203e-10
1.092          -1.2637e-10   -6.1004e-10   -1.8097e-10
1.134            5.501e-11    7.5992e-09   -1.3912e-10
1.176           5.1939e-10    3.0531e-08    -8.747e-11
1.218           2.1581e-09    9.6088e-08    8.5151e-12
1.26            8.0476e-09    2.9077e-07    3.3729e-10
1.302           3.1447e-08    8.9709e-07    1.8125e-09
1.344           1.2395e-07    2.7239e-06    8.6845e-09
1.386           4.8577e-07    7.9791e-06    4.1664e-08
1.428           1.8709e-06    2.1643e-05    1.9881e-07
1.47             6.902e-06    5.1392e-05     9.354e-07
1.512           2.2846e-05    0.00010332     4.253e-06
1.554           6.1621e-05      0.000178    1.7447e-05
1.596           0.00013038    0.00027226    5.6239e-05
1.638           0.00022641    0.00038256    0.00013209
1.68            0.00034342    0.00050712    0.00024119
1.722           0.00047627    0.00064905    0.00037505
1.764           0.00062076    0.00082317    0.00052615
1.806           0.00077432      0.001079    0.00068999
1.848           0.00093459     0.0015485    0.00086325
1.89             0.0011027     0.0024866     0.0010442
1.932            0.0012834     0.0041606     0.0012319
1.974            0.0014979     0.0066289     0.0014247
2.016            0.0018471     0.0097454      0.001622
2.058            0.0026454      0.013326      0.001824
2.1              0.0043724       0.01723     0.0020401
2.142            0.0071496      0.021365     0.0023321
2.184             0.010652      0.025656     0.0030333
2.226             0.014605      0.030087     0.0048472
2.268             0.018843      0.034616      0.007901
2.31              0.023256      0.039222       0.01172
2.352             0.027823      0.043891      0.015958
2.394             0.032486      0.048611      0.020428
2.436             0.037225      0.053376      0.025068
2.478             0.042022      0.058179      0.029818
2.52              0.046866      0.063014      0.034646
[Ramp]
R_load = 50
dV/dt_r           0.1452/24p      0.1246/36p      0.1678/16p
dV/dt_f            0.147/26p      0.1261/42p      0.1676/18p
[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time        V(typ)        V(min)        V(max)
0p              1.4807e-08    1.7177e-07     1.227e-08
25p             1.4807e-08    1.7177e-07     1.227e-08
50p            -2.4384e-07    8.3257e-07     1.227e-08
75p             2.1398e-06   -5.9743e-07    1.3268e-06
100p           -2.1171e-06   -1.6676e-06    -3.273e-06
125p           -6.2966e-06   -4.8425e-06   -7.1821e-06
150p           -3.5847e-06   -2.9883e-06    2.9059e-05
175p            4.1561e-05    -1.947e-06    0.00026579
200p            0.00020044    2.4722e-05   -0.00016663
225p            0.00025076    0.00011054     -0.024076
250p            -0.0024026    0.00019091    -0.0038035
275p             -0.033201    0.00017472       0.23267
300p            -0.0086523    -0.0011069       0.27455
325p               0.13818    -0.0096663       0.27848
350p               0.22829      -0.02433        0.2794
375p                0.2383    -0.0053253       0.27962
400p               0.24074      0.069065       0.27968
425p               0.24151       0.15856        0.2797
450p               0.24176       0.19497       0.27971
475p               0.24184       0.20287       0.27971
500p               0.24187       0.20561       0.27971
525p               0.24189       0.20676       0.27971
550p               0.24189       0.20727       0.27972
575p               0.24189       0.20749       0.27972
600p                0.2419        0.2076       0.27972
625p                0.2419       0.20765       0.27972
650p                0.2419       0.20767       0.27972
675p                0.2419       0.20768       0.27972
700p                0.2419       0.20769       0.27972
725p                0.2419       0.20769       0.27972
750p               0.24191        0.2077       0.27973
775p               0.24191        0.2077       0.27973
800p               0.24191        0.2077       0.27973
825p               0.24191        0.2077       0.27973
850p               0.24191       0.20771       0.27973
875p               0.24191       0.20771       0.27973
900p               0.24191       0.20771       0.27973
925p               0.24191       0.20771       0.27973
950p               0.24191       0.20771       0.27973
975p               0.24191       0.20771       0.27973
1000p              0.24191       0.20772       0.27973
1025p              0.24192       0.20772       0.27973
1050p              0.24192       0.20772       0.27973
1075p              0.24192       0.20772       0.27973
1100p              0.24192       0.20772       0.27973
1125p              0.24192       0.20772       0.27973
1150p              0.24192       0.20772       0.27973
1175p              0.24192       0.20772       0.27973
1200p              0.24192       0.20772       0.27973
1225p              0.24192       0.20772       0.27973
1250p              0.24192       0.20773       0.27973
1275p              0.24192       0.20773       0.27973
1300p              0.24192       0.20773       0.27973
1325p              0.24192       0.20773       0.27973
1350p              0.24192       0.20773       0.27973
1375p              0.24192       0.20773       0.27973
1400p              0.24192       0.20773       0.27973
1425p              0.24192       0.20773       0.27973
1450p              0.24192       0.20773       0.27973
1475p              0.24192       0.20773       0.27973
1500p              0.24192       0.20773       0.27973
[Rising Waveform]
R_fixture = 50
V_fixture = 1.2
V_fixture_min = 1.14
V_fixture_max = 1.26
| time        V(typ)        V(min)        V(max)
0p                 0.95503       0.92977       0.98062
25p                0.95503       0.92977       0.98062
50p                0.95503       0.92978       0.98062
75p                0.95503       0.92977       0.98062
100p               0.95502       0.92977       0.98061
125p               0.95504       0.92978       0.98063
150p               0.95507       0.92981       0.98068
175p               0.95509       0.92983        0.9805
200p               0.95481       0.92984       0.97931
225p               0.95392       0.92966        1.0137
250p               0.95397       0.92899        1.1682
275p                1.0463       0.92807        1.2529
300p                1.1372        0.9283        1.2584
325p                1.1888       0.96254        1.2596
350p                1.1972        1.0638        1.2599
375p                1.1991        1.1032          1.26
400p                1.1997        1.1264          1.26
425p                1.1999         1.136          1.26
450p                   1.2        1.1381          1.26
475p                   1.2        1.1391          1.26
500p                   1.2        1.1396          1.26
525p                   1.2        1.1398          1.26
550p                   1.2        1.1399          1.26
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
0p                 0.24192       0.20774       0.27973
25p                0.24192       0.20774       0.27973
50p                0.24192       0.20774       0.27973
75p                0.24192       0.20774       0.27973
100p               0.24193       0.20774       0.27974
125p               0.24192       0.20774       0.27972
150p               0.24188        0.2077       0.27967
175p               0.24185       0.20769       0.27966
200p               0.24194       0.20768        0.2811
225p               0.24247       0.20776       0.27836
250p                0.2449        0.2081       0.11193
275p               0.21013       0.20868     0.0033243
300p              0.083456       0.20982    0.00070601
325p              0.010108       0.20144    0.00021278
350p             0.0012077        0.1179    6.5842e-05
375p            0.00046594       0.04719    2.1893e-05
400p            0.00019415      0.011484    8.4449e-06
425p            8.2474e-05     0.0018014    3.9773e-06
450p             3.594e-05    0.00076933    2.2425e-06
475p            1.6462e-05    0.00038638    1.4106e-06
500p            8.1225e-06     0.0002005    9.3369e-07
525p            4.3917e-06    0.00010525    6.4618e-07
550p            2.5987e-06    5.5805e-05    4.6459e-07
575p            1.6584e-06    3.0142e-05    3.3273e-07
600p            1.1188e-06    1.6757e-05      2.37e-07
625p            7.8496e-07    9.7148e-06    1.7843e-07
650p            5.6603e-07    5.9291e-06    1.4128e-07
675p            4.1677e-07    3.8327e-06    1.0914e-07
700p            3.1257e-07    2.6209e-06    8.3735e-08
725p            2.3873e-07    1.8859e-06    6.9372e-08
750p            1.8556e-07     1.416e-06    6.0276e-08
775p            1.4682e-07    1.1008e-06    5.0891e-08
800p            1.1843e-07    8.8029e-07    4.3053e-08
825p            9.7503e-08    7.2086e-07    3.8542e-08
850p            8.1819e-08    6.0261e-07    3.5259e-08
875p             6.992e-08    5.1333e-07    3.1912e-08
900p            6.0845e-08    4.4497e-07    2.9253e-08
925p            5.3855e-08    3.9212e-07    2.7236e-08
950p            4.8358e-08    3.5092e-07    2.5318e-08
975p            4.3974e-08    3.1861e-07    2.3886e-08
1000p           4.0445e-08    2.9309e-07    2.2982e-08
1025p           3.7562e-08    2.7285e-07    2.1781e-08
1050p           3.5164e-08    2.5669e-07    2.0371e-08
1075p           3.3147e-08    2.4372e-07    1.9669e-08
1100p           3.1426e-08    2.3326e-07     1.941e-08
1125p           2.9934e-08    2.2476e-07    1.8595e-08
1150p           2.8631e-08    2.1782e-07    1.7521e-08
1175p           2.7492e-08    2.1211e-07    1.7143e-08
1200p           2.6475e-08    2.0739e-07    1.7121e-08
1225p           2.5554e-08    2.0344e-07    1.6547e-08
1250p           2.4727e-08    2.0013e-07    1.5747e-08
1275p           2.3987e-08    1.9732e-07    1.5531e-08
1300p           2.3309e-08    1.9493e-07    1.5583e-08
1325p           2.2679e-08    1.9287e-07    1.5179e-08
1350p           2.2106e-08    1.9108e-07      1.46e-08
1375p           2.1588e-08    1.8952e-07    1.4469e-08
1400p           2.1107e-08    1.8815e-07    1.4533e-08
1425p           2.0654e-08    1.8693e-07    1.4252e-08
1450p           2.0239e-08    1.8584e-07    1.3842e-08
1475p           1.9863e-08    1.8487e-07     1.376e-08
1500p           1.9511e-08    1.8399e-07    1.3814e-08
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
150p                   1.2          1.14          1.26
175p                1.1999          1.14        1.2597
200p                1.1997          1.14        1.2607
225p                1.1997        1.1398        1.2803
250p                1.2037        1.1398        1.2782
275p                1.2265        1.1398        1.0526
300p                1.2248         1.142       0.98623
325p                 1.114        1.1495        0.9821
350p               0.98559        1.1711       0.98109
375p               0.96122         1.154        0.9808
400p               0.95732        1.0969        0.9807
425p               0.95599        1.0165       0.98066
450p               0.95547       0.95653       0.98064
475p               0.95525       0.93861       0.98063
500p               0.95515        0.9338       0.98063
525p                0.9551       0.93182       0.98063
550p               0.95507       0.93087       0.98062
575p               0.95506       0.93039       0.98062
600p               0.95505       0.93014       0.98062
625p               0.95504          0.93       0.98062
650p               0.95504       0.92992       0.98062
675p               0.95503       0.92987       0.98062
700p               0.95503       0.92984       0.98062
725p               0.95503       0.92982       0.98062
750p               0.95503       0.92981       0.98062
775p               0.95503        0.9298       0.98062
800p               0.95503        0.9298       0.98062
825p               0.95503       0.92979       0.98062
850p               0.95503       0.92979       0.98062
875p               0.95503       0.92978       0.98062
900p               0.95503       0.92978       0.98062
925p               0.95503       0.92978       0.98062
950p               0.95503       0.92978       0.98062
975p               0.95503       0.92978       0.98062
1000p              0.95503       0.92978       0.98062
1025p              0.95503       0.92978       0.98062
1050p              0.95503       0.92978       0.98062
1075p              0.95503       0.92978       0.98062
1100p              0.95503       0.92978       0.98062
1125p              0.95503       0.92978       0.98062
1150p              0.95503       0.92978       0.98062
1175p              0.95503       0.92977       0.98062
1200p              0.95503       0.92977       0.98062
1225p              0.95503       0.92977       0.98062
1250p              0.95503       0.92977       0.98062
1275p              0.95503       0.92977       0.98062
1300p              0.95503       0.92977       0.98062
1325p              0.95503       0.92977       0.98062
1350p              0.95503       0.92977       0.98062
1375p              0.95503       0.92977       0.98062
1400p              0.95503       0.92977       0.98062
1425p              0.95503       0.92977       0.98062
1450p              0.95503       0.92977       0.98062
1475p              0.95503       0.92977       0.98062
1500p              0.95503       0.92977       0.98062

[Model]  tram_line_rx
Model_type   Input
Vinl = 0.5933
Vinh = 0.597
C_comp          3.9762e-13    3.8977e-13    4.0865e-13
| C_comp is the die capacitance at the pad, fitted beside the tia's input branch
| (R in series with L, L damped by a conductance) from 50 MHz to 4 GHz
|
[Voltage Range]           1.2          1.14          1.26
[Temperature Range]            25           125           -40
| the tia's input termination and the ESD diodes, in one table
[GND Clamp]
| voltage     I(typ)        I(min)        I(max)
-1.26            -0.055508     -0.067395       -0.0485
-1.218           -0.049182     -0.061132     -0.042105
-1.176           -0.042998      -0.05498     -0.035887
-1.134              -0.037      -0.04896     -0.029923
-1.092           -0.031244     -0.043095     -0.024262
-1.05            -0.025769     -0.037417     -0.019069
-1.008           -0.020693     -0.031999     -0.014584
-0.966           -0.016164      -0.02684     -0.011184
-0.924           -0.012391     -0.022035      -0.00922
-0.882          -0.0096226     -0.017677    -0.0084504
-0.84           -0.0079826      -0.01388    -0.0081633
-0.798          -0.0072398     -0.010794    -0.0079786
-0.756          -0.0069116    -0.0085102    -0.0078086
-0.714          -0.0067155    -0.0070304    -0.0076406
-0.672          -0.0065526    -0.0061958    -0.0074729
-0.63           -0.0063971     -0.005756    -0.0073052
-0.588          -0.0062431    -0.0055035    -0.0071374
-0.546          -0.0060894    -0.0053247    -0.0069695
-0.504          -0.0059356    -0.0051715    -0.0068015
-0.462          -0.0057818    -0.0050267    -0.0066334
-0.42           -0.0056278    -0.0048844    -0.0064652
-0.378          -0.0054737    -0.0047428    -0.0062968
-0.336          -0.0053194    -0.0046011    -0.0061284
-0.294          -0.0051649    -0.0044594    -0.0059598
-0.252          -0.0050102    -0.0043174     -0.005791
-0.21           -0.0048552    -0.0041751    -0.0056221
-0.168             -0.0047    -0.0040325     -0.005453
-0.126          -0.0045445    -0.0038894    -0.0052836
-0.084          -0.0043887     -0.003746     -0.005114
-0.042          -0.0042324     -0.003602    -0.0049442
0               -0.0040757    -0.0034573     -0.004774
0.042           -0.0039185     -0.003312    -0.0046034
0.084           -0.0037606    -0.0031657    -0.0044326
0.126            -0.003602    -0.0030184    -0.0042611
0.168           -0.0034424    -0.0028697    -0.0040892
0.21            -0.0032817    -0.0027188    -0.0039165
0.252           -0.0031191    -0.0025645    -0.0037428
0.294           -0.0029532    -0.0024036    -0.0035668
0.336           -0.0027796    -0.0022273    -0.0033847
0.378           -0.0025865    -0.0020261    -0.0031859
0.42            -0.0023643    -0.0017813    -0.0029658
0.462           -0.0020869     -0.001453     -0.002708
0.504           -0.0016937   -0.00098213     -0.002381
0.546           -0.0010596   -0.00036184    -0.0018983
0.588          -0.00016523    0.00033577    -0.0010441
0.63            0.00082052     0.0010334      0.000215
0.672            0.0016748     0.0016009     0.0014785
0.714            0.0021682     0.0019633     0.0022494
0.756            0.0024652     0.0022149     0.0026422
0.798            0.0026961     0.0024202     0.0029218
0.84             0.0028982     0.0026024     0.0031582
0.882            0.0030841     0.0027713     0.0033719
0.924            0.0032604     0.0029321     0.0035723
0.966            0.0034303     0.0030877     0.0037637
1.008            0.0035958     0.0032397     0.0039487
1.05             0.0037584     0.0033895      0.004129
1.092            0.0039193     0.0035377     0.0043058
1.134             0.004079     0.0036848     0.0044803
1.176             0.004238     0.0038311     0.0046535
1.218            0.0043963     0.0039768     0.0048259
1.26             0.0045542     0.0041219     0.0049978
1.302            0.0047117     0.0042666     0.0051693
1.344            0.0048688      0.004411     0.0053405
1.386            0.0050257      0.004555     0.0055114
1.428            0.0051823     0.0046987     0.0056821
1.47             0.0053387     0.0048422     0.0058526
1.512            0.0054949     0.0049855     0.0060229
1.554            0.0056509     0.0051286      0.006193
1.596            0.0058068     0.0052719      0.006363
1.638            0.0059625     0.0054157     0.0065329
1.68             0.0061181     0.0055616     0.0067026
1.722            0.0062736     0.0057153     0.0068722
1.764            0.0064289     0.0058936     0.0070417
1.806            0.0065843     0.0061474     0.0072112
1.848            0.0067397     0.0066099     0.0073805
1.89             0.0068963     0.0075364     0.0075498
1.932            0.0070601     0.0091953     0.0077189
1.974            0.0072541      0.011645     0.0078881
2.016            0.0075792      0.014741     0.0080573
2.058            0.0083504      0.018297     0.0082274
2.1               0.010048      0.022176     0.0084082
2.142             0.012793      0.026283     0.0086622
2.184             0.016261      0.030544     0.0093229
2.226             0.020178      0.034944      0.011094
2.268             0.024378       0.03944      0.014103
2.31              0.028751      0.044011      0.017876
2.352             0.033277      0.048645      0.022065
2.394             0.037898      0.053329      0.026485
2.436             0.042593      0.058056      0.031075
2.478             0.047346      0.062819      0.035773
2.52              0.052144      0.067613      0.040547
[Algorithmic Model]
Executable Linux_gcc_64 tram_line_rx.so tram_line_rx.ami
[End Algorithmic Model]

[End]
