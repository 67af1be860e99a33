(tram_line_rx
    (Description "tram-line receive tia, pad voltage to slicer input; written by python3 -m model.views")
    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.0") (Description "AMI version"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True) (Description "AMI_Init applies the tia to the impulse response"))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value False) (Description "no AMI_GetWave"))
    )
    (Model_Specific
        (gain (Usage In) (Type Float) (Format Corner 4.49168 3.31895 5.96215) (Description "tia gain"))
        (zero_hz (Usage In) (Type Float) (Format Corner 1.93346e+09 9.36278e+11 2.27054e+09) (Description "tia zero_hz"))
        (pole1_hz (Usage In) (Type Float) (Format Corner 2.74136e+09 7.35514e+09 3.26593e+09) (Description "tia pole1_hz"))
        (pole2_hz (Usage In) (Type Float) (Format Corner 2.74132e+09 7.36253e+09 3.26594e+09) (Description "tia pole2_hz"))
    )
)
