# The locked dither turned into a six-code cycle

The two-code mode skips the two decisions after each fine move unless six decisions of one sign have come. We first counted every decision, skipped ones included. A return from an overshoot of two codes takes two moves, one every three updates, so it brings exactly six decisions of one sign and fires the override. The override then acts on the stale decisions and overshoots by two codes the other way, so one wrong decision started a cycle between about 27 and 33.

With 0.3 ps rms sampler noise on seeds 7, 8 and 9 (logic bench, model, interim tables, 4 GHz), lock cleared 1, 3 and 3 times in 2000 locked updates, and the fine code spread over nine codes.

Only acted decisions now count toward the six. The return from an overshoot brings two, and a step or a fast drift still reaches six after six moves. The noise case held lock for 2000 updates at every corner with the code within five codes, and a 3.0 to 5.0 GHz or 4.0 to 3.8 GHz step clears lock 15 updates after it.
