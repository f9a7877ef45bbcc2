* extracted hold_cap
