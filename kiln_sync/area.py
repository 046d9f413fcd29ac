from kiln_sync.views import lef_area


def limit_row(limits, cell_name):
    figure = f"{cell_name}.area_um2"
    found = [spec for spec in limits.get("spec", []) if spec.get("figure") == figure]
    if len(found) != 1:
        raise ValueError(f"{cell_name}: {len(found)} area rows in the limits with figure {figure}, wanted exactly 1")
    return found[0]


def check(text, cell_name, row):
    limit = row.get("max")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)):
        raise ValueError(f"row {row.get('name')!r} has no numeric max")
    area = lef_area(text, cell_name)
    if area > limit:
        raise ValueError(f"{cell_name}: {area:.2f} um2 by its LEF SIZE is past {row['name']}, max {limit} um2")
    return area
