(tram_line_rx
    (Description "tram-line receive tia, pad voltage to slicer input; written by python3 -m model.views")
    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.0") (Description "AMI version"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True) (Description "AMI_Init applies the tia to the impulse response"))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value False) (Description "no AMI_GetWave"))
    )
    (Model_Specific
        (gain (Usage In) (Type Float) (Format Corner 5.16043 3.95211 6.2672) (Description "tia gain"))
        (zero_hz (Usage In) (Type Float) (Format Corner 1.33283e+11 1.93359e+11 1.89661e+09) (Description "tia zero_hz"))
        (pole1_hz (Usage In) (Type Float) (Format Corner 8.31219e+09 6.99898e+09 2.90544e+09) (Description "tia pole1_hz"))
        (pole2_hz (Usage In) (Type Float) (Format Corner 8.31065e+09 6.99729e+09 2.90611e+09) (Description "tia pole2_hz"))
    )
)
