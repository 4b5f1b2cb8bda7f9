Hand-written inputs for tests/test_figures.py: root/ is a made-up checkout (its rule table is copied in
by the test) whose goals.toml names one met and several open figures; goals_*.toml are malformed.
