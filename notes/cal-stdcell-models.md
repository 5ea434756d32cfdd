# cal: kit buffers dead in plain ngspice

- Seen: tests/cases/cosim_smoke.sp, plain ngspice, tt, with only psp103.osdi
  loaded. "Unknown model type pspnqs103va - ignored" for every sg13g2_buf_1
  device, every buffered output at 0 V, and no error.
- Cause: the kit's low-voltage MOS cards use the NQS build of PSP, and the test
  harness runs ngspice without a .spiceinit.
- Fix: the test decks load the four OSDI files of the kit's .spiceinit with
  pre_osdi in their .control block.
