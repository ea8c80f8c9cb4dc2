* nMOS cards with round junction and overlap figures, in the form of the kit's sg13g2_moslv_parm.lib

.model round psp103va                type          =  +1
+ level         =  103.60                      swjuncap      =  3.0
+ epsroxo       =  3.9                         toxovo        =  '2e-09*sg13g2_lv_nmos_toxovo'
+ lov           =  '3e-08 -((1-pre_layout)*1e-08 )'                                      lovd          =  0.0
+ cjorbot       =  '0.001*sg13g2_lv_nmos_cjorbot'                                        cjorbotd      =  0.001
+ cjorsti       =  2e-11                       cjorgat       =  3e-11
+ cfrw          =  '2e-16 / ng'

.model no_sidewall psp103va          type          =  +1
+ level         =  103.60                      swjuncap      =  3.0
+ epsroxo       =  3.9                         toxovo        =  '2e-09*sg13g2_lv_nmos_toxovo'
+ lov           =  '3e-08 -((1-pre_layout)*1e-08 )'
+ cjorbot       =  '0.001*sg13g2_lv_nmos_cjorbot'                                        cjorstid      =  1e-09
+ cjorgat       =  3e-11
+ cfrw          =  '2e-16 / ng'

.model garbled_overlap psp103va      type          =  +1
+ level         =  103.60                      swjuncap      =  3.0
+ epsroxo       =  3.9                         toxovo        =  '2e-09*sg13g2_lv_nmos_toxovo'
+ lov           =  '3e-08 -((1-pre_layout)*'
+ cjorbot       =  '0.001*sg13g2_lv_nmos_cjorbot'
+ cjorsti       =  2e-11                       cjorgat       =  3e-11
+ cfrw          =  '2e-16 / ng'

.model perimeter_without_gate psp103va  type       =  +1
+ level         =  103.60                      swjuncap      =  1.0
+ epsroxo       =  3.9                         toxovo        =  '2e-09*sg13g2_lv_nmos_toxovo'
+ lov           =  '3e-08 -((1-pre_layout)*1e-08 )'
+ cjorbot       =  '0.001*sg13g2_lv_nmos_cjorbot'
+ cjorsti       =  2e-11                       cjorgat       =  3e-11
+ cfrw          =  '2e-16 / ng'
