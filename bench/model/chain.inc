* analog chain for the model bench: trim code 4, ready following VCORE, loads
* The including deck drives vaon and vcore, and includes the analog level.

Vpd pd 0 0
Vref vref_source 0 0.6
Rref vref_source vref 10k

Rtrim2 vaon trim2 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k
Rready vcore ready 1k

Xdut vaon vcore 0 vref pd trim0 trim1 trim2 ready seq_rst_n rst_n slodrop_analog
Cseq seq_rst_n 0 20f
Crst rst_n 0 200f
