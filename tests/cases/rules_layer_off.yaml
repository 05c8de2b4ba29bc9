# ==============================================================================
# rules_layer_off.yaml : a pin purpose that the deck does not use
# ==============================================================================

kit:  ihp-sg13g2
grid: 0.005

layers:
  Metal1.pin: [8, 3]

rules:
  Act.a: {value: 0.15, key: Act_a, deck: feol/5_5_activ.drc}
