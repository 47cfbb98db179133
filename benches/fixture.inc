* bench fixture

* supply
VDD VDD 0 {vdd}

* bench current
* 10 uA from a 1.5 V bench rail, 10 Mohm source resistance, 2 pF of pad and trace
.param bias_current = 10u
VBENCH BENCH 0 1.5
IBENCH BENCH IBIAS {bias_current}
RBENCH BENCH IBIAS 10meg
CPIN IBIAS 0 2p

* test level
* 0.1 V from the tester through 50 ohm, 2 pF of pad and trace
VTESTER TESTER 0 0.1
RTESTER TESTER TEST 50
CTEST TEST 0 2p

* next stage
CNEXT OUT 0 2p
