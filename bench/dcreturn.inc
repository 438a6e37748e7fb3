* dcreturn: the sense nodes' bench return in place of the periodic reset
* Each node returns through a plain noisy 1 GOhm. The input pair's gate current
* (about 14 pA at ff_hot) would drop 14 mV across it, so a bench servo holds the
* far end at vrst plus 1000 times the node's error, low-passed at 1.6 mHz. Above
* 1 Hz the servo's loop gain is below 0.002 and the return is a plain 1 GOhm.
.subckt dcreturn sp sn vrst
rnp sp farp 1g
rnn sn farn 1g

* servo: Gm into 1 GOhm is a dc gain of 1000, 100 nF puts its pole at 1.6 mHz
gsp 0 errp vrst sp 1u
rsp errp 0 1g
csp errp 0 100n
efp farp errp vrst 0 1
gsn 0 errn vrst sn 1u
rsn errn 0 1g
csn errn 0 100n
efn farn errn vrst 0 1
.ends dcreturn
