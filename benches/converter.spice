.include ../assembly/bauvik_adc.spice

* CONVERTER
xadc vdda vddd 0 inp inn vrefp vrefn vcm vcmt p1 p1e p2 p2e d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 d1_8 d1_9 d1_10 d1_11 d1_12 d1_13 d1_14 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d2_8 d2_9 d2_10 d2_11 d2_12 d2_13 d2_14 d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 d3_7 d3_8 d3_9 d3_10 d3_11 d3_12 d3_13 d3_14 bauvik_adc

* CAPTURE REGISTER LOADS
cld1_0 d1_0 0 5f
cld1_1 d1_1 0 5f
cld1_2 d1_2 0 5f
cld1_3 d1_3 0 5f
cld1_4 d1_4 0 5f
cld1_5 d1_5 0 5f
cld1_6 d1_6 0 5f
cld1_7 d1_7 0 5f
cld1_8 d1_8 0 5f
cld1_9 d1_9 0 5f
cld1_10 d1_10 0 5f
cld1_11 d1_11 0 5f
cld1_12 d1_12 0 5f
cld1_13 d1_13 0 5f
cld1_14 d1_14 0 5f
cld2_0 d2_0 0 5f
cld2_1 d2_1 0 5f
cld2_2 d2_2 0 5f
cld2_3 d2_3 0 5f
cld2_4 d2_4 0 5f
cld2_5 d2_5 0 5f
cld2_6 d2_6 0 5f
cld2_7 d2_7 0 5f
cld2_8 d2_8 0 5f
cld2_9 d2_9 0 5f
cld2_10 d2_10 0 5f
cld2_11 d2_11 0 5f
cld2_12 d2_12 0 5f
cld2_13 d2_13 0 5f
cld2_14 d2_14 0 5f
cld3_0 d3_0 0 5f
cld3_1 d3_1 0 5f
cld3_2 d3_2 0 5f
cld3_3 d3_3 0 5f
cld3_4 d3_4 0 5f
cld3_5 d3_5 0 5f
cld3_6 d3_6 0 5f
cld3_7 d3_7 0 5f
cld3_8 d3_8 0 5f
cld3_9 d3_9 0 5f
cld3_10 d3_10 0 5f
cld3_11 d3_11 0 5f
cld3_12 d3_12 0 5f
cld3_13 d3_13 0 5f
cld3_14 d3_14 0 5f
