# piecewise-linear inverter pairs at a 1.8 V supply
#
# Each curve is {a b low}: the output stays at the supply for inputs below a,
# falls linearly to low at input b and stays there. The limit pairs take the
# low level that puts the closed-form margin 1 mV either side of the
# 150 mV, 80 mV and 50 mV rows. The corner pair falls to 0 V, so that its
# outer crossings lie at the ends of the sweep.
set butterfly_supply 1.8
set butterflies {
    symmetric         {a {0.7 0.9 0.5}       b {0.7 0.9 0.5}}
    unequal           {a {0.7 0.9 0.5}       b {0.9 1.1 0.2}}
    above_read_limit  {a {0.7 0.9 0.6831241} b {0.7 0.9 0.6831241}}
    below_read_limit  {a {0.7 0.9 0.6858060} b {0.7 0.9 0.6858060}}
    above_limit       {a {0.7 0.9 0.7795113} b {0.7 0.9 0.7795113}}
    below_limit       {a {0.7 0.9 0.7823525} b {0.7 0.9 0.7823525}}
    above_hold_limit  {a {0.7 0.9 0.8227535} b {0.7 0.9 0.8227535}}
    below_hold_limit  {a {0.7 0.9 0.8256872} b {0.7 0.9 0.8256872}}
    corner            {a {0.7 0.9 0.0}       b {0.7 0.9 0.0}}
    monostable        {a {0.7 0.9 0.95}      b {0.7 0.9 0.95}}
}
