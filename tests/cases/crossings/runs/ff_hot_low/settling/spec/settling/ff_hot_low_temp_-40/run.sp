* run at ff, 1.7 V, -40 C, res low, cap low
