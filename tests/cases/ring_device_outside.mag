magic
tech sky130A
magscale 1 2
timestamp 0
<< dnwell >>
rect -206 -206 1206 806
<< nwell >>
rect 0 0 1000 200
rect 0 400 1000 600
rect -286 -286 1286 0
rect -286 600 1286 886
rect -286 0 0 600
rect 1000 0 1286 600
<< pwell >>
rect 0 200 1000 400
<< nmos >>
rect 200 250 230 350
rect 1500 250 1530 350
<< ndiff >>
rect 100 250 200 350
rect 230 250 330 350
rect 1400 250 1500 350
rect 1530 250 1630 350
<< psubdiff >>
rect 800 250 900 350
rect -336 -336 1336 -312
rect -336 912 1336 936
rect -336 -312 -312 912
rect 1312 -312 1336 912
rect -394 -394 1394 -370
rect -394 970 1394 994
rect -394 -370 -370 970
rect 1370 -370 1394 970
<< nsubdiff >>
rect 800 50 900 150
rect -192 -192 1192 -168
rect -192 768 1192 792
rect -192 -168 -168 768
rect 1168 -168 1192 768
rect -250 -250 1250 -226
rect -250 826 1250 850
rect -250 -226 -226 826
rect 1226 -226 1250 826
<< psubdiffcont >>
rect 833 283 867 317
rect -370 -370 1370 -336
rect -370 936 1370 970
rect -370 -336 -336 936
rect 1336 -336 1370 936
<< nsubdiffcont >>
rect 833 83 867 117
rect -226 -226 1226 -192
rect -226 792 1226 826
rect -226 -192 -192 792
rect 1192 -192 1226 792
<< end >>
