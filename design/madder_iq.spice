* madder_iq: quadrature downconversion mixer, I and Q IFs from one RF input
.subckt madder_iq vdd vss rf loip loin loqp loqn rng ifip ifin ifqp ifqn
Xbias  vdd vss rng vbn vbs madder_bias
Xgm    rf vbn rng g taili tailq vss madder_iq_gm

* I channel
Xpairi loip loin taili outip outin vss madder_iq_pair
Xloadi vdd rng outip outin vss madder_iq_load
Xbufi  vdd vss vbs outip outin gip gin ifip ifin madder_iq_buf

* Q channel
Xpairq loqp loqn tailq outqp outqn vss madder_iq_pair
Xloadq vdd rng outqp outqn vss madder_iq_load
Xbufq  vdd vss vbs outqp outqn gqp gqn ifqp ifqn madder_iq_buf
.ends madder_iq
