# naplo_logic: clock tree root over the fanout limit

With CTS_BUF_DISTANCE at 100 um the tree builder put no buffer between the root of pclk and its 16 leaf buffers, so clkbuf_0_pclk drove 16 inputs against the Liberty limit of 8 (max fanout report in the flow's own final report, `make finish` of the stock flow with `logic/flow/config.mk`, first run).

The core is about 255 um wide, so at 100 um the branches of the tree were shorter than one buffer step. CTS_BUF_DISTANCE is now 50 um, which adds a level of buffers at the branch points. No clock buffer then drives more than 8 inputs, and the electrical report is empty at both corners (`signoff sim signoff/naplo.toml flow`).
