# ==============================================================================
# rules_nokit.yaml : a table written for another kit
# ==============================================================================

kit:  nokit
grid: 0.005

layers:
  Activ: [1, 0]

rules:
  Act.a: {value: 0.15, key: Act_a, deck: feol/5_5_activ.drc}
