module celgm_decode (
    input  logic       pd,
    input  logic [3:0] tsel,
    output logic       run
