# ==============================================================================
# rules_value_off.yaml : two rules one grid step off the kit
# ==============================================================================

kit:  ihp-sg13g2
grid: 0.005

layers:
  Activ: [1, 0]

rules:
  Act.a: {value: 0.155, key: Act_a, deck: feol/5_5_activ.drc}
  NW.c:  {value: 0.305, key: NW_c,  deck: sg13g2_maximal.drc}
