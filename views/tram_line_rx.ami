(tram_line_rx
    (Description "tram-line receive tia, pad voltage to slicer input; written by python3 -m model.views")
    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.0") (Description "AMI version"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True) (Description "AMI_Init applies the tia to the impulse response"))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value False) (Description "no AMI_GetWave"))
    )
    (Model_Specific
        (gain (Usage In) (Type Float) (Format Corner 5.14458 3.93636 6.30237) (Description "tia gain"))
        (zero_hz (Usage In) (Type Float) (Format Corner 2.01855e+10 3.50541e+10 3.84459e+10) (Description "tia zero_hz"))
        (pole1_hz (Usage In) (Type Float) (Format Corner 5.52943e+09 3.61244e+09 7.28095e+09) (Description "tia pole1_hz"))
        (pole2_hz (Usage In) (Type Float) (Format Corner 5.53029e+09 7.70403e+09 7.2806e+09) (Description "tia pole2_hz"))
    )
)
