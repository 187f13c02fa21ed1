"""The benches' route capacitors equal the top level's."""
from logara import routes


def test_routes_match_top_level():
    got = routes.read_routes(routes.LOGARA_SP.read_text())
    assert {k: round(v * 1e15, 6) for k, v in got.items()} == {k: round(v * 1e15, 6) for k, v in routes.ROUTE_F.items()}


def test_read_routes_parses_units():
    text = "Cr_a a vss 5f\nCr_b b vss 0.5p\nCw_x x vss 1f\n"
    got = routes.read_routes(text)
    assert {k: round(v * 1e15, 6) for k, v in got.items()} == {"a": 5.0, "b": 500.0}


def test_route_line():
    assert routes.route("ck", "x1.ck").startswith("Cr_ck x1.ck 0 3f")
