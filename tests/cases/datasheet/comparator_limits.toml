[[spec]]
name = "comparator_decisions"
figure = "comparator.failures"
max = 0
about = "Decisions"
