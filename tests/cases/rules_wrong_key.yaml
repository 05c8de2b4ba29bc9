# ==============================================================================
# rules_wrong_key.yaml : a key that holds another rule of equal value
# ==============================================================================

kit:  ihp-sg13g2
grid: 0.005

layers:
  Activ: [1, 0]

rules:
  M2.c1: {value: 0.05, key: Vn_c1, deck: sg13g2_maximal.drc}
