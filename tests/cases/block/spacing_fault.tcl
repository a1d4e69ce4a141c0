# Planted fault: a port 0.10 um from port a on Metal2, under the 0.21 um spacing, so
# the detailed router must end with a violation.
add_port [add_net b {}] b bottom 7020
