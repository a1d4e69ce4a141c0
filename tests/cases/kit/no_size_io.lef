# Case: a truncated macro; it has its END but lost its SIZE.
VERSION 5.7 ;

MACRO pad_in
    CLASS PAD INPUT ;
END pad_in

END LIBRARY
