../../../../decks/measure_energy.sp