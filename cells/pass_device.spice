* ============================================================================
* pass_device.spice  Retention pass device and Miller capacitor
* ============================================================================

.subckt pass_device VDD VDDA gate

* The channel is 2 um long so that the replica of 32 of them in the hand-off
* aid has about 1 pF of gate; at 10 um its slewing held the rail low after
* the trip at ss.
XMp  VDDA gate VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 0.3 uA at about 0.3 V Vsg, full load
XCc  VDDA gate cap_cmim w=32u l=32u                                                    $ 1.5 pF, sets the dominant pole

.ends pass_device
