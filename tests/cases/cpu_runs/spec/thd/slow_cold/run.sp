* run deck
