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
     - 163.3
     - 189.6
     - 215.8
     - 241.9
     - 267.8
     - 293.6
     - 319.2
     - 344.6
     - 3
     - 241.9
   * - 10
     - 160.4
     - 186.4
     - 212.2
     - 237.8
     - 263.3
     - 288.7
     - 313.9
     - 339.0
     - 3
     - 237.8
   * - 20
     - 157.7
     - 183.2
     - 208.5
     - 233.8
     - 258.9
     - 283.8
     - 308.7
     - 333.3
     - 4
     - 258.9
   * - 30
     - 154.9
     - 180.0
     - 204.9
     - 229.7
     - 254.4
     - 279.0
     - 303.4
     - 327.7
     - 4
     - 254.4
   * - 40
     - 152.2
     - 176.8
     - 201.3
     - 225.8
     - 250.0
     - 274.2
     - 298.2
     - 322.1
     - 4
     - 250.0
   * - 50
     - 149.6
     - 173.8
     - 197.8
     - 221.8
     - 245.7
     - 269.4
     - 293.0
     - 316.5
     - 4
     - 245.7
   * - 60
     - 147.1
     - 170.8
     - 194.4
     - 217.9
     - 241.3
     - 264.6
     - 287.8
     - 310.8
     - 4
     - 241.3
   * - 70
     - 144.5
     - 167.6
     - 190.6
     - 213.6
     - 236.4
     - 259.1
     - 281.7
     - 304.2
     - 5
     - 259.1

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
     - 142.5
     - 165.6
     - 188.6
     - 211.4
     - 234.2
     - 256.7
     - 279.1
     - 301.4
     - 5
     - 256.7
   * - 10
     - 140.0
     - 162.7
     - 185.3
     - 207.8
     - 230.2
     - 252.4
     - 274.5
     - 296.4
     - 5
     - 252.4
   * - 20
     - 137.6
     - 159.9
     - 182.2
     - 204.3
     - 226.3
     - 248.2
     - 269.9
     - 291.5
     - 5
     - 248.2
   * - 30
     - 135.2
     - 157.1
     - 179.0
     - 200.8
     - 222.4
     - 243.9
     - 265.3
     - 286.6
     - 5
     - 243.9
   * - 40
     - 132.8
     - 154.4
     - 175.9
     - 197.3
     - 218.6
     - 239.8
     - 260.8
     - 281.7
     - 5
     - 239.8
   * - 50
     - 130.6
     - 151.8
     - 172.9
     - 193.9
     - 214.8
     - 235.6
     - 256.3
     - 276.9
     - 6
     - 256.3
   * - 60
     - 128.4
     - 149.2
     - 169.9
     - 190.6
     - 211.1
     - 231.5
     - 251.8
     - 271.9
     - 6
     - 251.8
   * - 70
     - 126.3
     - 146.6
     - 166.8
     - 186.9
     - 206.9
     - 226.8
     - 246.6
     - 266.2
     - 6
     - 246.6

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
     - 188.8
     - 219.0
     - 249.1
     - 279.0
     - 308.7
     - 338.2
     - 367.6
     - 396.9
     - 2
     - 249.1
   * - 10
     - 185.5
     - 215.2
     - 244.8
     - 274.2
     - 303.5
     - 332.6
     - 361.6
     - 390.3
     - 2
     - 244.8
   * - 20
     - 182.2
     - 211.5
     - 240.6
     - 269.5
     - 298.3
     - 326.9
     - 355.4
     - 383.8
     - 2
     - 240.6
   * - 30
     - 179.0
     - 207.8
     - 236.3
     - 264.8
     - 293.1
     - 321.3
     - 349.3
     - 377.2
     - 2
     - 236.3
   * - 40
     - 175.8
     - 204.1
     - 232.2
     - 260.1
     - 288.0
     - 315.7
     - 343.2
     - 370.6
     - 3
     - 260.1
   * - 50
     - 172.7
     - 200.5
     - 228.1
     - 255.5
     - 282.9
     - 310.1
     - 337.1
     - 364.1
     - 3
     - 255.5
   * - 60
     - 169.8
     - 196.9
     - 223.9
     - 250.9
     - 277.7
     - 304.3
     - 330.9
     - 357.3
     - 3
     - 250.9
   * - 70
     - 166.7
     - 193.2
     - 219.5
     - 245.7
     - 271.8
     - 297.8
     - 323.7
     - 349.4
     - 3
     - 245.7

