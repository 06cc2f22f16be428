rlabel metal2 112 0 164 60 0 BL
not a layout
