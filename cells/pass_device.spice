* ============================================================================
* pass_device.spice  Retention pass device and Miller capacitor
* ============================================================================

.subckt pass_device VDD VDDA gate

XMp  VDDA gate VDD VDD sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ off at the OTA ceiling, carries full load
XCc  VDDA gate cap_cmim w=32u l=32u                                                      $ 1.5 pF, sets the dominant pole

.ends pass_device
