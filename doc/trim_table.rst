.. made by flow/model_records.tcl (make records-model); edit the script, not this file

These corners come from the real-number model, with its parameters from block
runs on the extracted core as described in the model records. At each corner
and temperature the chain's resistance is taken from the block
deck at trim codes 0 to 7, and the model's high-pass corner is measured with the
other parameters from code 4. The chosen code is the one whose corner lies
nearest 250 Hz. Each table is one run,
`signoff sim flow/model_records.toml model_trim --corner CORNER --at temp=0,10,20,30,40,50,60,70`,
which keeps the corner's process, supply and resistor and capacitor corners at
every temperature.

tt, 1.8 V
~~~~~~~~~

.. list-table:: Model high-pass corner (Hz), --corner tt
   :header-rows: 1

   * - Temperature (C)
     - Code 0
     - Code 1
     - Code 2
     - Code 3
     - Code 4
     - Code 5
     - Code 6
     - Code 7
     - Chosen code
     - Corner at it (Hz)
   * - 0
     - 158.8
     - 184.4
     - 209.9
     - 235.2
     - 260.4
     - 285.5
     - 310.4
     - 335.3
     - 4
     - 260.4
   * - 10
     - 156.2
     - 181.5
     - 206.6
     - 231.6
     - 256.4
     - 281.1
     - 305.7
     - 330.2
     - 4
     - 256.4
   * - 20
     - 153.7
     - 178.6
     - 203.3
     - 227.9
     - 252.3
     - 276.7
     - 301.0
     - 325.1
     - 4
     - 252.3
   * - 30
     - 151.2
     - 175.6
     - 200.0
     - 224.2
     - 248.3
     - 272.3
     - 296.2
     - 319.9
     - 4
     - 248.3
   * - 40
     - 148.6
     - 172.7
     - 196.7
     - 220.5
     - 244.2
     - 267.8
     - 291.4
     - 314.7
     - 4
     - 244.2
   * - 50
     - 146.1
     - 169.7
     - 193.2
     - 216.7
     - 240.0
     - 263.2
     - 286.4
     - 309.4
     - 4
     - 240.0
   * - 60
     - 143.2
     - 166.4
     - 189.5
     - 212.4
     - 235.3
     - 258.1
     - 280.7
     - 303.2
     - 5
     - 258.1
   * - 70
     - 139.5
     - 161.9
     - 184.3
     - 206.6
     - 228.7
     - 250.8
     - 272.8
     - 294.7
     - 5
     - 250.8

ss, 1.62 V, res and cap high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Model high-pass corner (Hz), --corner ss_cold
   :header-rows: 1

   * - Temperature (C)
     - Code 0
     - Code 1
     - Code 2
     - Code 3
     - Code 4
     - Code 5
     - Code 6
     - Code 7
     - Chosen code
     - Corner at it (Hz)
   * - 0
     - 139.0
     - 161.6
     - 184.0
     - 206.3
     - 228.5
     - 250.5
     - 272.5
     - 294.3
     - 5
     - 250.5
   * - 10
     - 136.8
     - 159.0
     - 181.1
     - 203.0
     - 224.9
     - 246.7
     - 268.3
     - 289.8
     - 5
     - 246.7
   * - 20
     - 134.6
     - 156.4
     - 178.2
     - 199.8
     - 221.3
     - 242.8
     - 264.1
     - 285.3
     - 5
     - 242.8
   * - 30
     - 132.3
     - 153.8
     - 175.3
     - 196.6
     - 217.8
     - 238.9
     - 259.9
     - 280.8
     - 6
     - 259.9
   * - 40
     - 130.1
     - 151.3
     - 172.4
     - 193.3
     - 214.2
     - 235.0
     - 255.7
     - 276.3
     - 6
     - 255.7
   * - 50
     - 127.9
     - 148.7
     - 169.4
     - 190.0
     - 210.6
     - 231.0
     - 251.3
     - 271.6
     - 6
     - 251.3
   * - 60
     - 125.5
     - 145.8
     - 166.1
     - 186.3
     - 206.4
     - 226.5
     - 246.4
     - 266.2
     - 6
     - 246.4
   * - 70
     - 122.2
     - 141.9
     - 161.6
     - 181.2
     - 200.7
     - 220.1
     - 239.5
     - 258.7
     - 7
     - 258.7

ff, 1.98 V, res and cap low
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Model high-pass corner (Hz), --corner ff_cold
   :header-rows: 1

   * - Temperature (C)
     - Code 0
     - Code 1
     - Code 2
     - Code 3
     - Code 4
     - Code 5
     - Code 6
     - Code 7
     - Chosen code
     - Corner at it (Hz)
   * - 0
     - 182.8
     - 212.1
     - 241.2
     - 270.2
     - 299.0
     - 327.6
     - 356.1
     - 384.5
     - 2
     - 241.2
   * - 10
     - 179.8
     - 208.7
     - 237.4
     - 266.0
     - 294.4
     - 322.6
     - 350.7
     - 378.6
     - 2
     - 237.4
   * - 20
     - 176.9
     - 205.3
     - 233.6
     - 261.7
     - 289.7
     - 317.5
     - 345.2
     - 372.8
     - 3
     - 261.7
   * - 30
     - 173.9
     - 201.9
     - 229.8
     - 257.5
     - 285.0
     - 312.4
     - 339.7
     - 366.8
     - 3
     - 257.5
   * - 40
     - 171.0
     - 198.6
     - 225.9
     - 253.2
     - 280.3
     - 307.2
     - 334.1
     - 360.8
     - 3
     - 253.2
   * - 50
     - 168.1
     - 195.1
     - 222.0
     - 248.8
     - 275.4
     - 301.9
     - 328.3
     - 354.6
     - 3
     - 248.8
   * - 60
     - 164.8
     - 191.3
     - 217.6
     - 243.8
     - 270.0
     - 295.9
     - 321.8
     - 347.6
     - 3
     - 243.8
   * - 70
     - 160.4
     - 186.1
     - 211.7
     - 237.1
     - 262.4
     - 287.6
     - 312.7
     - 337.7
     - 4
     - 262.4

