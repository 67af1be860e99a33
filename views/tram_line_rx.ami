(tram_line_rx
    (Description "tram-line receive tia, pad voltage to slicer input; written by python3 -m model.views")
    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.0") (Description "AMI version"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True) (Description "AMI_Init applies the tia to the impulse response"))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value False) (Description "no AMI_GetWave"))
    )
    (Model_Specific
        (gain (Usage In) (Type Float) (Format Corner 4.53135 3.35097 5.96641) (Description "tia gain"))
        (zero_hz (Usage In) (Type Float) (Format Corner 1.95098e+09 9.88718e+11 2.30451e+09) (Description "tia zero_hz"))
        (pole1_hz (Usage In) (Type Float) (Format Corner 2.75479e+09 7.33414e+09 3.30018e+09) (Description "tia pole1_hz"))
        (pole2_hz (Usage In) (Type Float) (Format Corner 2.75484e+09 7.33302e+09 3.29996e+09) (Description "tia pole2_hz"))
    )
)
