# Case: a well-formed pad library; every pad macro is 80 um wide, the spacer is not a pad.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pad_filler
    CLASS PAD SPACER ;
    SIZE 5.000 BY 180.000 ;
END pad_filler

MACRO pad_in
    CLASS PAD INPUT ;
    SIZE 80.000 BY 180.000 ;
  PIN pad
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 10.000 0.000 70.000 10.000 ;
    END
  END pad
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 80.000 180.000 ;
  END
END pad_in

MACRO pad_out
    CLASS PAD OUTPUT ;
    SIZE 80.000 BY 180.000 ;
END pad_out

MACRO pad_io
    CLASS PAD INOUT ;
    SIZE 80.000 BY 180.000 ;
END pad_io

END LIBRARY
