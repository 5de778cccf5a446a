../../../../decks/measure_edge.sp