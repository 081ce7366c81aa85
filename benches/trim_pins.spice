* trim pins at the two's complement code trimcode, which the including deck sets (0 is untrimmed),
* each a copy of vdl or 0 so that a high pin rises with the logic supply
.param trimword = {trimcode + 64}
et0 trim0 0 vdl 0 {trimword - 2*floor(trimword/2)}
et1 trim1 0 vdl 0 {floor(trimword/2) - 2*floor(trimword/4)}
et2 trim2 0 vdl 0 {floor(trimword/4) - 2*floor(trimword/8)}
et3 trim3 0 vdl 0 {floor(trimword/8) - 2*floor(trimword/16)}
et4 trim4 0 vdl 0 {floor(trimword/16) - 2*floor(trimword/32)}
et5 trim5 0 vdl 0 {floor(trimword/32) - 2*floor(trimword/64)}
