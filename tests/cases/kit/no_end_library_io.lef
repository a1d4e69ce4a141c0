# Case: a truncated LEF 5.5 file; before 5.6 END LIBRARY is required and it is missing.
VERSION 5.5 ;

MACRO pad_in
    CLASS PAD INPUT ;
    SIZE 80.000 BY 180.000 ;
END pad_in
